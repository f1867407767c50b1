# ==============================================================================
# make_noise_cases.py    Writes the small noise raw-file test cases here
# ==============================================================================

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

NAMES = ["frequency", "inoise_spectrum",
         "onoise_n.x1.xm1.nsg13_lv_nmos",
         "onoise_n.x1.xm1.nsg13_lv_nmos_flicker",
         "onoise_n.x1.xm1.nsg13_lv_nmos_flicker",
         "onoise_n.x1.xm1.nsg13_lv_nmos_idid",
         "onoise_spectrum"]

# one device: flicker 4 pV/rtHz at 1 kHz and 0.5 at 1 MHz on a 3 pV/rtHz floor
ROWS = [[1e3, 1.0, 5e-12, 0.0, 4e-12, 3e-12, 5e-12],
        [1e6, 1.0, 3.1e-12, 0.0, 0.5e-12, 3e-12, 3.1e-12]]


def header(points=True):
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(NAMES)]
    if points:
        lines.append("No. Points: %d" % len(ROWS))
    lines.append("Variables:")
    lines += ["\t%d\t%s\t%s" % (k, name, "frequency grid=3" if k == 0 else "voltage-density")
              for k, name in enumerate(NAMES)]
    return "\n".join(lines + ["Values:"]) + "\n"


def values(rows):
    text = ""
    for index, row in enumerate(rows):
        text += " %d\t%.15e\n" % (index, row[0]) + "".join("\t%.15e\n" % value for value in row[1:])
    return text


def main():
    body = values(ROWS)
    (HERE / "noise_raw_good.txt").write_text(header() + body)
    (HERE / "noise_raw_short.txt").write_text(header() + body.rsplit("\t", 1)[0] + "\n")
    (HERE / "noise_raw_text.txt").write_text(header() + body.replace("3.000000000000000e-12", "three", 1))
    (HERE / "noise_raw_header.txt").write_text(header(points=False) + body)


if __name__ == "__main__":
    main()
