* ortherm bench harness
.include circuit/ortherm.sp
.include circuit/comparator.sp

* The deck places the circuit as XDUT on the nodes vdd, vddio, the pins p_*
* and disable. Pins come from VDD through 10 kOhm, and the code bits are the
* parameters trip1 trip0 trim3 trim2 trim1 trim0 (0 or 1), set by the deck.

* pin drivers
ETRIP1 s_trip1 0 vdd 0 {trip1}
ETRIP0 s_trip0 0 vdd 0 {trip0}
ETRIM3 s_trim3 0 vdd 0 {trim3}
ETRIM2 s_trim2 0 vdd 0 {trim2}
ETRIM1 s_trim1 0 vdd 0 {trim1}
ETRIM0 s_trim0 0 vdd 0 {trim0}
RTRIP1 s_trip1 p_trip1 10k
RTRIP0 s_trip0 p_trip0 10k
RTRIM3 s_trim3 p_trim3 10k
RTRIM2 s_trim2 p_trim2 10k
RTRIM1 s_trim1 p_trim1 10k
RTRIM0 s_trim0 p_trim0 10k

* pin loads, pad, wiring and protection
* Without them a pin node held only its 1 fF of cshunt, and transient
* operating points and ramps stopped with a timestep too small there.
CTRIP1 p_trip1 0 1p
CTRIP0 p_trip0 0 1p
CTRIM3 p_trim3 0 1p
CTRIM2 p_trim2 0 1p
CTRIM1 p_trim1 0 1p
CTRIM0 p_trim0 0 1p

* starting point for every operating point: the cold state (-40 C) unless a
* deck sets start_hot=1 for the hot state (125 C, DISABLE asserted), as a
* falling temperature sweep must. Without it the first point of a DC sweep
* fails (doc/failures.rst).
.param start_hot=0
.include benches/ortherm_nodeset.inc

* DISABLE load, an hv inverter and 1 pF
XLOADP load_y disable vddio vddio sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADN load_y disable 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CLOAD disable 0 1p
