* gc core
.subckt gc_core ip in qp qn c4b c3b c2b c1b c0b ntrk pbias ncas pcas sp sn fp fn vdd vss

* Q to I with -gc. Its source nodes (sp sn) and feedback drains (fp fn) are pins, tied together
* outside except where a testbench breaks the loop.
XGqi qn qp ip in sp sn fp fn ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=15.8u if0=20u
XRqi sp sn amp amn c4b c3b c2b c1b c0b vss rdeg rn0=30.0k
XCqi amp amn cap_cmim w=7u l=7u $ phase lead across the middle of the array, tracks rppd and cap_cmim

* I to Q with +gc
XGiq ip in qp qn bip bin bip bin ntrk pbias ncas pcas vdd vss gm i1=1.5u isrc=15.8u if0=20u
XRiq bip bin bmp bmn c4b c3b c2b c1b c0b vss rdeg rn0=30.0k
XCiq bmp bmn cap_cmim w=7u l=7u $ as XCqi

* 2 pF on each node pair, two units in antiparallel so both nodes see the same bottom plate
XCi1 ip in cap_cmim w=25.77u l=25.77u $ 1 pF
XCi2 in ip cap_cmim w=25.77u l=25.77u $ 1 pF
XCq1 qp qn cap_cmim w=25.77u l=25.77u $ 1 pF
XCq2 qn qp cap_cmim w=25.77u l=25.77u $ 1 pF

* wire loads
Xwa amp vss cparasitic c=3f
Xwb amn vss cparasitic c=3f
Xwc bmp vss cparasitic c=3f
Xwd bmn vss cparasitic c=3f
.ends
