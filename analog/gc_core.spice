* gc core
.subckt gc_core ip in qp qn c4b c3b c2b c1b c0b ntrk pbias ncas pcas sp sn fp fn vdd vss

* Q to I with -gc. Its source nodes (sp sn) and feedback drains (fp fn) are pins, tied together
* outside except where a testbench breaks the loop.
XGqi qn qp ip in sp sn fp fn ntrk pbias ncas pcas vdd vss gm_drawn i1=1.5u isrc=15.8u if0=20u
XRqi sp sn amp amn c4b c3b c2b c1b c0b vss rdeg rn0=30.0k
XCqi amp amn cap_cmim w=7u l=7u $ phase lead across the middle of the array, tracks rppd and cap_cmim

* I to Q with +gc
XGiq ip in qp qn bip bin bip bin ntrk pbias ncas pcas vdd vss gm_drawn i1=1.5u isrc=15.8u if0=20u
XRiq bip bin bmp bmn c4b c3b c2b c1b c0b vss rdeg rn0=30.0k
XCiq bmp bmn cap_cmim w=7u l=7u $ as XCqi

* 2 pF on each node pair in four 0.5 pF units, two each way round, so both nodes see the same
* bottom plate. The layout places the I and Q units in A B B A order between dummies.
XCi1 ip in cap_cmim w=18.2u l=18.2u
XCi2 in ip cap_cmim w=18.2u l=18.2u
XCi3 in ip cap_cmim w=18.2u l=18.2u
XCi4 ip in cap_cmim w=18.2u l=18.2u
XCq1 qp qn cap_cmim w=18.2u l=18.2u
XCq2 qn qp cap_cmim w=18.2u l=18.2u
XCq3 qn qp cap_cmim w=18.2u l=18.2u
XCq4 qp qn cap_cmim w=18.2u l=18.2u

* Wire loads come from extraction of the drawn core (layout/gc_core.py).
.ends
