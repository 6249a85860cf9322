class ParameterError(ValueError):
    """A generator parameter outside what the kit or the generator allows."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter
