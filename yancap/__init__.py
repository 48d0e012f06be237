"""Layout primitives and array compiler for RF digitally tuned capacitor banks on IHP SG13G2."""
