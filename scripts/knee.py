"""Knee of the cascode IC-VCE family written by sweeps/cascode_ivce.sp."""
import sys
import numpy as np

VCB = [1.55, 1.65, 1.75, 1.85]
IBASE_UA = [2.6, 5.2]


def knees(path, fraction=0.95):
    data = np.loadtxt(path)
    points = len(data) // (len(VCB) * len(IBASE_UA))
    rows = []
    for index, block in enumerate(np.split(data, len(VCB) * len(IBASE_UA))):
        vc, ic, vmid = block[:, 0], block[:, 1], block[:, 3]
        flat = ic[-1]
        knee = vc[np.argmax(ic >= fraction * flat)]
        rows.append((IBASE_UA[index // len(VCB)], VCB[index % len(VCB)], flat, knee, vmid[-1]))
    return points, rows


if __name__ == "__main__":
    points, rows = knees(sys.argv[1])
    print("ibase_ua vcb_v ic_at_2v3_ma knee_95pct_vc_v vce_ce_at_2v3_v")
    for row in rows:
        print("%.1f %.2f %.3f %.2f %.3f" % row)
