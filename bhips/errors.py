# bhips errors


class BhipsError(Exception):
    """An error whose message is one line for the user."""
