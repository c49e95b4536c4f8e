Sign-off over the specification's 30 minutes
============================================

The clean-clone run of ``.ci/run`` on commit 0631b0e, the circuits of this
release, took 2066 s of wall time on 8 cores, against 1800 s. Both
configurations passed. The spec group alone took 1575 s, with about 12,500
CPU-seconds of runs on 8 cores, and the planted-fault group 327 s, which was
the logic bench's time.

Three testbenches spent time on work that checked nothing more:

* The trim testbench took 210 to 275 s a run, 12 runs. Each of its 18 DC
  sweeps started from a new operating point, which needed gmin stepping at
  -40 C and took about 16 s, while the sweep points themselves were quick.
  It now takes one operating point per temperature and load, at 5.5 V, and
  sweeps down to 3.0 V: 135 s at ss_cold with the same figure, 0.447778%.
* The logic bench ran the search testbench's 22 parts in one Icarus
  simulation of 359 s, once in the spec group and once for the planted
  fault. The parts now run in four simulations, three at a time: 93 s with
  the same 33 cases passing.
* The locked bias start-up row names no capacitor, so its runs took the
  testbench's own 0.7 uF, and the project's start-up rows ran 0.7 uF again
  under its own name: eight runs of about 110 s each were duplicates. The
  project rows at 0.7 uF now take the testbench's value, and each has a twin
  at 1.3 uF.

The next clean-clone run, on commit b648dfa, took 1607 s, and the one on
d748b5a 1557 s with the same figures. On b648dfa: spec 1281 s,
faults 164 s, and the core's configuration about 150 s.
