class LacisError(Exception):
    """A bad input or a missing tool: printed as one line, exit status 2."""
