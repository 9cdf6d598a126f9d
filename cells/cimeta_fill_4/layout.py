from cimeta.layout.fill import fill


def layout():
    return fill("cimeta_fill_4", 4)
