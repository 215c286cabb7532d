class ParameterError(ValueError):
    """A primitive was asked for something it cannot draw."""

    def __init__(self, parameter, message):
        self.parameter = parameter
        super().__init__(f"{parameter}: {message}")


class ToolError(RuntimeError):
    """An external tool is missing or did not finish cleanly."""
