"""tetgate measurement and model code."""
