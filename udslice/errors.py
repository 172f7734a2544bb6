# Generator errors


class UdsliceError(ValueError):
    """Bad input to the generator, with a message that names the cause."""
