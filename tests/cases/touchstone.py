# ----------------------------------------------------------------------------
# touchstone.py
# Touchstone writer in the ngspice wrs2p format, for the case generators
# ----------------------------------------------------------------------------

def touchstone_lines(frequency, s, note, option="# Hz S RI R 50", digits=6):
    lines = [f"!{note}", "!2-port S-parameter file", option,
             "!freq           ReS11          ImS11          ReS21          ImS21"
             "          ReS12          ImS12          ReS22          ImS22"]
    for point, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{point:13.6e}"]
        for value in values:
            fields += [f"{value.real:13.{digits}e}", f"{value.imag:13.{digits}e}"]
        lines.append(" " + "  ".join(fields) + "  ")
    return lines
