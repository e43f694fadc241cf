"""Cell generators: one module a cell, each with build(ring, out_dir) -> (gds_path, DrawingReport),
NAME, LEF_CLASS and, for signal pins, PIN_DIRECTIONS."""
