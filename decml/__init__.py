"""decml: the project's Python side: TCAM pattern semantics, bench generation and measurement."""
