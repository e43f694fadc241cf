"""Cell generators: one module a cell, each with build(out_dir, report) -> Path."""
