import tomllib


class DescriptionError(ValueError):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DescriptionError("%s: %s" % (path, error))
