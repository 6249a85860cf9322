class ParameterError(ValueError):
    """A generator parameter outside what the kit or the generator allows."""

    def __init__(self, parameter, message, entry=None):
        text = f"{parameter}: {message}"
        super().__init__(f"{entry}: {text}" if entry else text)
        self.parameter = parameter
        self.message = message
