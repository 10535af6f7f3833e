"""Own checks and estimates of the project."""
