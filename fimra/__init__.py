class FimraError(Exception):
    """An error of the project's own, which the command line reports in one line."""
