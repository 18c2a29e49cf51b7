* quantizer path
.subckt quantizer yp yn clk clkb hold holdb q qb nbias pbias vdd vss

* gain ahead of the comparator
Xpre yp yn ap an nbias vdd vss preamp

* decide on the rising clock edge
Xcmp ap an clk cp cn vdd vss comparator

* hold the bit for the dac
* The latch opens on the late falling edge of clkb, after the slowest decision, so the dac
* edge does not move with |Y|.
Xlat cp cn clkb hold holdb q qb vdd vss dlatch

* wire loads
Xw1 ap vss cparasitic C=5f
Xw2 an vss cparasitic C=5f
Xw3 cp vss cparasitic C=3f
Xw4 cn vss cparasitic C=3f
Xw7 q vss cparasitic C=10f
Xw8 qb vss cparasitic C=10f
.ends
