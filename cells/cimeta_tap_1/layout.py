from cimeta.layout.fill import tap


def layout():
    return tap("cimeta_tap_1")
