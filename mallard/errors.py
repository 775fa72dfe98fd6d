# mallard errors


class MallardError(Exception):
    """Raised when a raw file or a measurement cannot be trusted."""
