Real-number model
=================

Power-up checks saw releases that the model never made
------------------------------------------------------

The first run of ``model/tb_ortherm.sv`` on the stand-in parameters failed all four power-up checks: the cold cases reported a first release 55 and 145 us early, and the hot cases a release on a hot die. The testbench's level-shifter watch woke on the change of VDDIO through 1.0 V and read DISABLE before the model's level shifter had followed VDDIO in the same time step, so it took the old 0 for a release. The watch now waits 1 ps before it reads DISABLE, and all four checks pass with the first release at the expected time to within 1 ns (``iverilog -g2012 -I <params> -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm``).

Real inputs set at time 0 raise no event in Icarus
--------------------------------------------------

In a trial before the model was written, a testbench variable declared as ``real a = 1.2`` and wired to a real input port never woke an ``always @(A)`` block in the module, so a monitor written that way would miss a supply that starts at its nominal value and hold DISABLE in its power-up state. The model therefore computes every threshold flag in ``always_comb``, which Icarus runs once at time 0 after every other process has started to wait, and the real quantities with continuous assignments. The stateful blocks wait only on those flags.

Icarus 12 refuses return in a task
----------------------------------

The machine has Icarus 12 in ``/usr/bin`` beside Icarus 13 in ``/usr/local/bin``. With ``/usr/bin`` first on PATH the testbench did not compile ("Cannot return from tasks"). The tasks now end by structured conditions, and the testbench and its pytest pass under both versions.

Trips read one step below their crossing with the fitted delay
--------------------------------------------------------------

With the fitted parameters at tt the testbench put the 80 C trip at 80.096 C against an expected crossing of 80.106 C, one 0.01 C step below the first step that can read hot. The fitted comparator delay (4.154110418 us) is not a whole number of picoseconds, so the model's delay is rounded to 4154.110 ns and the edge less the exact delay fell 0.4 ps before the step that caused it, which the floor then put in the step before. The testbench now rounds the decision time to the nearest step, as the records' sweep already did, and every trip lies 0 to 0.01 C above its crossing (``vvp build/model/tb_ortherm`` built with ``-I`` on the fitted tt file).
