Trim range misses the 100 C setting at the slow and fast corners
-----------------------------------------------------------------

The datasheet's sweep of every trim code at the 100 C setting and 1.2 V (``runs/datasheet``, ``trip_by_code.csv``) shows that no code brings the trip within 4 C of 100 C at ss_cold or ff_hot. At ss_cold the trip runs from 116.875 C at code -8 to 158.125 C at code +7, and at ff_hot from 44.625 C to 88.375 C. The trim span is 41.25 and 43.75 C, close to the 44.75 C at tt, so the steps are not at fault. The untrimmed trip moves by about +40 and -32 C at these corners, which is the CTAT shift of the thin-oxide NMOS that ``doc/failures.rst`` explains, and that is beyond the -24 to +21 C of trim. Nothing is changed here, and trimmed_trip stays open in ``signoff/pending``.

A side effect limits the datasheet's supply-current plot. At ff_hot the highest setting with code +7 trips between 105 and 110 C in this 5 C sweep (107.1 C in the ramp120 bench), so the cold state, and with it the plotted current, ends at 105 C there (``supply_current.csv``).
