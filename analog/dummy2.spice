* stage-2 dummy loads
.subckt dummy2 outp outn vss

* passive balance of the two stages' node capacitance
XCp outp vss cap_cmim w=1.5u l=1.5u $ about 3.4 fF, set with the stage-1 trim capacitor by the node_cap bench
XCn outn vss cap_cmim w=1.5u l=1.5u $ as XCp
.ends
