"""Own checks of the project's cells and blocks."""
