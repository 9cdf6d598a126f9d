from cimeta.layout.inverter import draw


def layout():
    return draw("cimeta_inv_2", fingers=2, nmos_width=640, pmos_width=1000)
