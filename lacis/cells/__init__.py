"""One generator a cell."""
