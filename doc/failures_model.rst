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
