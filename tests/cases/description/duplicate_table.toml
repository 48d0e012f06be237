[switch]
devices = 4

[switch]
fingers = 10
