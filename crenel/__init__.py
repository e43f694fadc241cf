"""crenel: high-speed differential I/O cells for the IHP SG13G2 pad ring."""
