"""collapse_parallel merges identical parallel units exactly and leaves the rest alone."""
from bias_sizer.kit.binding import Corner
from bias_sizer.sim.netlist import collapse_parallel
from bias_sizer.sim.runner import SimJob, run_jobs

SUB = """.subckt cell a q VSS
XQ1_1 a a VSS VSS npn13G2 Nx=1
XQ1_2 a a VSS VSS npn13G2 Nx=1
XQN1 q q VSS VSS npn13G2 Nx=1
XQN2 q q VSS VSS npn13G2 Nx=1
XQN3 q q VSS VSS npn13G2 Nx=1
XQN4 q q VSS VSS npn13G2 Nx=1
XR1 q VSS VSS rppd w=1u l=200u b=0 m=1
.ends cell
"""


def test_collapse_counts():
    out = collapse_parallel(SUB)
    assert out.count("npn13G2") == 2
    assert "XQ1_1 a a VSS VSS npn13G2 Nx=1 m=2" in out
    assert "XQN1 q q VSS VSS npn13G2 Nx=1 m=4" in out
    assert "rppd" in out and out.index(".ends") > out.index("m=4")


def test_collapse_is_electrically_identical(tmp_path):
    def job(name, text):
        deck = "* t\n" + "\n".join(Corner().lib_lines()) + "\n" + text + """
I1 0 a 2u
I2 0 q 4u
X1 a q 0 cell
.control
op
let va = v(a)
let vq = v(q)
print va vq
.endc
.end
"""
        return SimJob(name, deck)
    full, col = run_jobs([job("full", SUB), job("col", collapse_parallel(SUB))], tmp_path)
    assert abs(full.measures["va"] - col.measures["va"]) < 50e-6
    assert abs(full.measures["vq"] - col.measures["vq"]) < 50e-6
    assert full.measures["va"] - full.measures["vq"] > 0.03  # 1:2 density -> dVBE
