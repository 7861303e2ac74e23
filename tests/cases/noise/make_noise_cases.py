"""Writes the small ngspice ASCII raw files (as .txt: they are test inputs, not waveforms) that tests/test_noise_sum.py reads (python3 make_noise_cases.py).

Known answers of band.txt (inoise, integrated): instance xa1 holds two MOSFETs and one resistor
element; xa2 one MOSFET, which must not be counted with xa1.
  xa1.xm1: total 5e-6, 1overf 3e-6  -> flicker^2 9e-12,  white^2 1.6e-11
  xa1.xm2: total 1.3e-5, 1overf 1.2e-5 -> flicker^2 1.44e-10, white^2 2.5e-11
  xa1.xr1 (rbody): total 2e-6, _1overf 0 -> white^2 4e-12
  xa1 sums: flicker^2 1.53e-10, white^2 4.5e-11, 3 devices. xa2.xm1: total 7e-6, 1overf 0.
ota1_run/: that band plot and an output-referred wide plot of ten times the values, so at VTIA
  flicker 0.75 sqrt(1.53e-10) = 9.277 uV, thermal 0.75 sqrt(4.5e-11) = 5.031 uV, folded
  0.75 x 10 sqrt(4.5e-11) sqrt(4e-3) = 3.182 uV; and a chop plot (input-referred, around fs/2) of a
  tenth of the band's values, so flicker chopped 0.75 sqrt(1.53e-12) = 0.9277 uV.
  ota1_run_short/: xa1.xm2 missing from the wide plot.
"""

HEAD = "Title: case\nDate: none\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: {n}\nNo. Points: 1\nVariables:\n"


def write(path, pairs, flags="real", npoints=1, drop_last=False, garble=False):
    names = [p[0] for p in pairs]
    vals = [p[1] for p in pairs]
    text = HEAD.replace("Flags: real", f"Flags: {flags}").replace("No. Points: 1", f"No. Points: {npoints}")
    text = text.format(n=len(names))
    for i, n in enumerate(names):
        text += f"\t{i}\tv({n})\tvoltage\n"
    text += "Values:\n"
    if drop_last:
        vals = vals[:-1]
    for i, v in enumerate(vals):
        s = f"{v:.15e}"
        if garble and i == 2:
            s = "1.0e-1x"
        text += (f" 0\t{s}\n" if i == 0 else f"\t{s}\n")
    with open(path, "w") as f:
        f.write(text)


PAIRS = [
    ("inoise_total", 1.0e-5),
    ("inoise_total.m.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt", 5e-6),
    ("inoise_total.m.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf", 3e-6),
    ("inoise_total.m.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt.id", 4e-6),
    ("inoise_total.m.xa1.xm2.msky130_fd_pr__nfet_01v8", 1.3e-5),
    ("inoise_total.m.xa1.xm2.msky130_fd_pr__nfet_01v8.1overf", 1.2e-5),
    ("inoise_total_r.xa1.xr1.rbody", 2e-6),
    ("inoise_total_r.xa1.xr1.rbody_1overf", 0.0),
    ("inoise_total_r.xa1.xr1.rbody_thermal", 2e-6),
    ("inoise_total.m.xa2.xm1.msky130_fd_pr__nfet_01v8", 7e-6),
    ("inoise_total.m.xa2.xm1.msky130_fd_pr__nfet_01v8.1overf", 0.0),
]

if __name__ == "__main__":
    write("band.txt", PAIRS)
    write("complex.txt", PAIRS, flags="complex")
    write("two_points.txt", PAIRS, npoints=2)
    write("short.txt", PAIRS, drop_last=True)
    write("garbled.txt", PAIRS, garble=True)
    write("no_flicker.txt", [p for p in PAIRS if not p[0].endswith("xm2.msky130_fd_pr__nfet_01v8.1overf")])
    # a run folder for the ota1_noise post script: the band plot above and a wide output-referred
    # plot of the same devices at ten times the values (white^2 4.5e-9 for xa1)
    import os
    os.makedirs("ota1_run", exist_ok=True)
    write("ota1_run/ota1_band.txt", PAIRS)
    write("ota1_run/ota1_wide.txt", [(n.replace("inoise", "onoise"), 10 * v) for n, v in PAIRS])
    write("ota1_run/ota1_chop.txt", [(n, v / 10) for n, v in PAIRS])
    os.makedirs("ota1_run_short", exist_ok=True)
    write("ota1_run_short/ota1_band.txt", PAIRS)
    write("ota1_run_short/ota1_chop.txt", [(n, v / 10) for n, v in PAIRS])
    write("ota1_run_short/ota1_wide.txt", [(n.replace("inoise", "onoise"), 10 * v) for n, v in PAIRS
                                           if "xa1.xm2" not in n])
