# ==========================================================================
# bad_input.py
# Error raised for a missing or garbled input
# ==========================================================================


class BadInput(Exception):
    """A file, table or figure that is missing, garbled or out of range."""
