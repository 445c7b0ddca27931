"""scant clock cell library."""
