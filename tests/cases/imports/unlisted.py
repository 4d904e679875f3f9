import json


def hooks():
    import pluggy

    return pluggy.HookimplMarker("odrel")
