# Weilna body-loop OTA layout

import draw

NAME = "lna_ota"
TAP = 0.34
CLEAR = 0.5  # row to tap ring

# mirror units of two fingers sharing a drain: N diode (nmirror), O output
MIRROR = "NOONNOON"
# pair fingers: D dummy, A on inp, B on inn; pairs share a drain
PAIR = "DAABBBBAAD"


def bands(y):
    """Three met2 bands over a 4 um row, bottom to top."""
    return (y + 0.25, y + 1.15), (y + 1.55, y + 2.45), (y + 2.85, y + 3.75)



def head_metal(cell, row, index, side, length):
    """Contact one gate head with mcon and return its met1 pad."""
    x = row.gates[index]
    y0, y1 = row.heads[side]
    inner = length / 2 - 0.05
    draw.cut_array(cell, "mcon", x - inner, y0, x + inner, y1)
    return draw.rect(cell, "met1", x - inner - 0.06, y0 - 0.03, x + inner + 0.06, y1 + 0.03)


def lift(cell, x, y0, y1, band_from, band_to):
    """A met3 riser from one met2 band to another at x."""
    for low, high in (band_from, band_to):
        draw.via_stack(cell, x - 0.2, low + 0.1, x + 0.2, high - 0.1, "met2", "met3")
    draw.rect(cell, "met3", x - 0.3, min(y0, y1), x + 0.3, max(y0, y1))


def well_ring(cell, row, kind="n"):
    """Tap ring around a row; an n ring sits in one n-well with the row."""
    box = row.box
    ring = (box[0] - CLEAR - TAP, box[1] - CLEAR - TAP, box[2] + CLEAR + TAP, box[3] + CLEAR + TAP)
    draw.tap_ring(cell, kind, *ring, width=TAP)
    if kind == "n":
        draw.rect(cell, "nwell", ring[0] - 0.25, ring[1] - 0.25, ring[2] + 0.25, ring[3] + 0.25)
    return ring


def main():
    library, cell = draw.start(NAME)

    # mirror, 16 fingers on one gate bar
    mirror = draw.finger_row(cell, "nfet_01v8_lvt", 16, 4.0, 2.0, x=0.0, y=0.0, gates="both")
    diode_cols = [2 * unit + 1 for unit, kind in enumerate(MIRROR) if kind == "N"]
    out_cols = [2 * unit + 1 for unit, kind in enumerate(MIRROR) if kind == "O"]
    m_low, m_mid, m_high = bands(0.0)

    # input pair in the tail's n-well
    pair_x = 2.0
    pair_y = 7.0
    pair = draw.finger_row(cell, "pfet_01v8_lvt", len(PAIR), 4.0, 2.0, x=pair_x, y=pair_y,
                           gates="both", join=False)
    pair_ring = well_ring(cell, pair)
    p_low, p_mid, p_high = bands(pair_y)
    a_drains = [index for index in range(2, len(PAIR), 2) if PAIR[index - 1] == PAIR[index] == "A"]
    b_drains = [index for index in range(2, len(PAIR), 2) if PAIR[index - 1] == PAIR[index] == "B"]
    tail_cols = [index for index in range(len(PAIR) + 1) if index not in a_drains + b_drains]

    # tail, two units in an n-well on vdd, apart from the pair: mt_1 on pbias below, mt_2 on pbias_full above
    tail_x = pair_ring[2] + 0.25 + 1.4 + 0.25 + TAP + CLEAR + 0.18
    tail = draw.finger_row(cell, "pfet_01v8_lvt", 2, 2.0, 1.0, x=tail_x, y=pair_y, gates="both", join=False)
    tail_pbias = head_metal(cell, tail, 0, "bottom", 1.0)
    tail_full = head_metal(cell, tail, 1, "top", 1.0)
    tail_ring = well_ring(cell, tail)

    # substrate ring on vss
    sub = (mirror.box[0] - 1.0, mirror.box[1] - 1.0,
           max(mirror.box[2], tail_ring[2] + 0.25) + 1.0, max(pair_ring[3], tail_ring[3]) + 1.25)
    draw.tap_ring(cell, "p", *sub, width=TAP)

    # mirror straps: diode drains low, vss middle, output high
    draw.strap(cell, mirror, diode_cols, *m_low)
    draw.strap(cell, mirror, list(range(0, 17, 2)), *m_mid, x0=sub[0])
    draw.cut_array(cell, "via1", sub[0] + 0.095, m_mid[0] + 0.085, sub[0] + TAP - 0.095, m_mid[1] - 0.085)
    draw.strap(cell, mirror, out_cols, *m_high)

    # diode: bottom gate bar to the low band
    x = mirror.gates[7]
    y0, y1 = mirror.heads["bottom"]
    draw.rect(cell, "met1", x - 0.4, y0 - 0.3, x + 0.4, y1)
    draw.cut_array(cell, "via1", x - 0.3, y0 - 0.2, x + 0.3, y1 - 0.1)
    draw.rect(cell, "met2", x - 0.4, y0 - 0.3, x + 0.4, m_low[1])

    # pair straps: tail low, output middle, diode side high
    draw.strap(cell, pair, tail_cols, *p_low, x1=tail.columns[1] + 0.13)
    draw.cut_array(cell, "via1", pair_ring[2] - TAP + 0.095, p_low[0] + 0.085,
                   pair_ring[2] - 0.095, p_low[1] - 0.085)
    draw.strap(cell, pair, b_drains, *p_mid)
    draw.strap(cell, pair, a_drains, *p_high)

    # pair gates: inp on top, inn below, dummies to their outer columns
    inp = [index for index, kind in enumerate(PAIR) if kind == "A"]
    inn = [index for index, kind in enumerate(PAIR) if kind == "B"]
    for index in inp:
        head_metal(cell, pair, index, "top", 2.0)
    y0, y1 = pair.heads["top"]
    inp_bar = draw.rect(cell, "met1", pair.gates[inp[0]] - 0.96, y0 - 0.03, pair.gates[inp[-1]] + 0.96, y1 + 0.03)
    for index in inn:
        head_metal(cell, pair, index, "bottom", 2.0)
    y0, y1 = pair.heads["bottom"]
    inn_bar = draw.rect(cell, "met1", pair.gates[inn[0]] - 0.96, y0 - 0.03, pair.gates[inn[-1]] + 0.96, y1 + 0.03)
    for index, column in ((0, 0), (len(PAIR) - 1, len(PAIR))):
        pad = head_metal(cell, pair, index, "top", 2.0)
        x = pair.columns[column]
        draw.rect(cell, "met1", x - 0.13, pair.strips[1] - 0.1, x + 0.13, pad[3])
        left = min(pad[0], x - 0.13)
        right = max(pad[2], x + 0.13)
        draw.rect(cell, "met1", left, pad[1], right, pad[3])

    # risers from the pair drains to the mirror
    lift(cell, pair.columns[5], p_mid[1], m_high[0], p_mid, m_high)
    lift(cell, pair.columns[2] + 1.0, p_high[1], m_low[0], p_high, m_low)

    # tail straps: vdd on the outer columns to the ring
    t_low = (pair_y + 0.2, pair_y + 0.8)
    t_vdd = (pair_y + 1.35, pair_y + 1.85)
    draw.strap(cell, tail, [1], *t_low)
    draw.strap(cell, tail, [0, 2], *t_vdd, x1=tail_ring[2])
    draw.cut_array(cell, "via1", tail_ring[2] - TAP + 0.095, t_vdd[0] + 0.085, tail_ring[2] - 0.095, t_vdd[1] - 0.085)

    # labels
    draw.label(cell, "inp", "met1", *inp_bar)
    draw.label(cell, "inn", "met1", *inn_bar)
    draw.label(cell, "out", "met2", mirror.columns[out_cols[0]] - 0.13, m_high[0],
               mirror.columns[out_cols[0]] + 0.13, m_high[1])
    draw.label(cell, "pbias", "met1", *tail_pbias)
    draw.label(cell, "pbias_full", "met1", *tail_full)
    draw.label(cell, "vdd", "met1", tail_ring[0], tail_ring[3] - TAP, tail_ring[2], tail_ring[3])
    draw.label(cell, "vss", "met1", sub[0], sub[1], sub[2], sub[1] + TAP)

    draw.write(library, NAME)


if __name__ == "__main__":
    main()
