"""lacis: layout primitives and an array compiler for charge-redistribution converters on IHP SG13G2."""

__version__ = "0.1.0"
