# ==============================================================================
# make_wrdata_cases.py    Writes the small wrdata test cases here
# ==============================================================================

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# 1 GHz triangle on v(a), its inverse on v(b), 50 ps samples
TIMES = [k * 50e-12 for k in range(9)]
A_VALUES = [0.0, 0.6, 1.2, 0.6, 0.0, 0.6, 1.2, 0.6, 0.0]
B_VALUES = [1.2 - value for value in A_VALUES]


def row(*values):
    return " " + " ".join(f"{value:.8e}" for value in values) + " \n"


def write(name, text):
    (HERE / name).write_text(text)


def main():
    header_paired = " time            v(a)            time            v(b)           \n"
    header_single = " time            v(a)            v(b)           \n"
    paired = "".join(row(t, a, t, b) for t, a, b in zip(TIMES, A_VALUES, B_VALUES))
    single = "".join(row(t, a, b) for t, a, b in zip(TIMES, A_VALUES, B_VALUES))

    write("wrdata_paired.txt", header_paired + paired)
    write("wrdata_single.txt", header_single + single)
    write("wrdata_single_bare.txt", single)
    write("wrdata_empty.txt", "")

    garbled = single.splitlines(keepends=True)
    garbled[4] = " 2.00000000e-10  1.2#000000e+00  0.00000000e+00 \n"
    write("wrdata_garbled.txt", "".join(garbled))

    short = single.splitlines(keepends=True)
    short[5] = row(TIMES[5], A_VALUES[5])
    write("wrdata_columns.txt", "".join(short))

    repeated = single.splitlines(keepends=True)
    repeated[6] = row(TIMES[5], A_VALUES[6], B_VALUES[6])
    write("wrdata_time.txt", "".join(repeated))


if __name__ == "__main__":
    main()
