"""Generator of the bitstream-file cases in tests/cases/spectrum/ (python3 make_spectrum_cases.py, run inside it).

Each file is 64 values of the pattern 0110 1001 (density 0.5) with one planted fault, so that with
--points 64 only the fault can make it fail; the reader must name it:
- good.txt: no fault (64 values, 32 ones).
- good_pm1.txt: the same bits written as -1/1.
- comments.txt: good.txt with "#" lines at the top and in the middle (64 values).
- empty.txt: no bytes. only_comments.txt: comment lines and no bits.
- garbled.txt: line 10 is "1x". two_columns.txt: line 5 is "0 1". blank_line.txt: line 33 is empty.
- nonbinary.txt: line 20 is "2". half.txt: line 7 is "0.5". mixed.txt: line 12 is "-1" among 0/1.
- short.txt: the first 63 values of good.txt.
"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
BITS = [int(c) for c in "01101001" * 8]


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as f:
        f.write("".join(line + "\n" for line in lines))


def planted(line_no, text):
    lines = [str(b) for b in BITS]
    lines[line_no - 1] = text
    return lines


def main():
    good = [str(b) for b in BITS]
    write("good.txt", good)
    write("good_pm1.txt", [("1" if b else "-1") for b in BITS])
    write("comments.txt", ["# bitstream, one bit a line", "# 64 values"] + good[:32] + ["# half"] + good[32:])
    write("empty.txt", [])
    write("only_comments.txt", ["# no bits here"])
    write("garbled.txt", planted(10, "1x"))
    write("two_columns.txt", planted(5, "0 1"))
    write("blank_line.txt", planted(33, ""))
    write("nonbinary.txt", planted(20, "2"))
    write("half.txt", planted(7, "0.5"))
    write("mixed.txt", planted(12, "-1"))
    write("short.txt", good[:63])


if __name__ == "__main__":
    main()
