class StudyError(RuntimeError):
    pass
