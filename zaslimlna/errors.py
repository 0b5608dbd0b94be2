"""Errors that name the file and what is wrong; the CLI prints them and exits non-zero."""


class FlowError(Exception):
    """A user-facing flow error: bad input, missing tool, failed step."""


class NoKit(FlowError):
    """No process kit or no tool: every test that meets this reports `nokit` and fails."""

    def __init__(self, why: str):
        super().__init__(f"nokit: {why}")
