class ExtractError(Exception):
    pass


class RawFileError(ExtractError):
    pass


class MissingVectorError(ExtractError):
    pass


class ClockError(ExtractError):
    pass


class SwappedPhaseError(ClockError):
    pass


class SignalError(ExtractError):
    pass
