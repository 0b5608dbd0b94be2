"""Sign-off checks: thin Python CLIs over Magic, KLayout and netgen; each writes a JSON report."""
