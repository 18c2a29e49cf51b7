* durqan analog top
.subckt durqan_analog vdd vddd vss inip inin inqp inqn vcm vrefp vrefn ibias clk hold cal kick
+ code4 code3 code2 code1 code0 qi qq

* level shifters in, each with its complement
Xlclk clk clkh clkhb vddd vdd vss lsup
Xlhold hold holdh holdhb vddd vdd vss lsup
Xlcal cal calh calhb vddd vdd vss lsup
Xlkick kick kickh kickhb vddd vdd vss lsup
Xlc4 code4 c4 c4b vddd vdd vss lsup
Xlc3 code3 c3 c3b vddd vdd vss lsup
Xlc2 code2 c2 c2b vddd vdd vss lsup
Xlc1 code1 c1 c1b vddd vdd vss lsup
Xlc0 code0 c0 c0b vddd vdd vss lsup

* bias with the trim replica
Xbias ibias nbias pbias ncas pcas ntrk c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd vss bias

* loop filter
Xfilt inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b
+ calh calhb holdh holdhb nbias pbias ncas pcas ntrk vdd vss filter

* quantizers
Xqi yip yin clkh clkhb holdh holdhb qih qibh nbias pbias vdd vss quantizer
Xqq yqp yqn clkh clkhb holdh holdhb qqh qqbh nbias pbias vdd vss quantizer

* feedback dacs, only the I path kicks
Xdi qih qibh calh calhb kickh kickhb vrefp vrefn vcm dip din vdd vss dac
Xdq qqh qqbh calh calhb vss vdd vrefp vrefn vcm dqp dqn vdd vss dac

* dac-to-Y compensation paths
Xdyi dip din yip yin c4b c3b c2b c1b c0b vss dac_to_y
Xdyq dqp dqn yqp yqn c4b c3b c2b c1b c0b vss dac_to_y

* level shifters out
Xloi qih qi vddd vdd vss lsdn
Xloq qqh qq vddd vdd vss lsdn

* wire loads
Xwclk clkh vss cparasitic C=40f
Xwclkb clkhb vss cparasitic C=20f
Xwhold holdh vss cparasitic C=60f
Xwcal calh vss cparasitic C=60f
Xwkick kickh vss cparasitic C=20f
Xwc4 c4 vss cparasitic C=60f
Xwc3 c3 vss cparasitic C=60f
Xwc2 c2 vss cparasitic C=60f
Xwc1 c1 vss cparasitic C=60f
Xwc0 c0 vss cparasitic C=60f
Xwc4b c4b vss cparasitic C=60f
Xwc3b c3b vss cparasitic C=60f
Xwc2b c2b vss cparasitic C=60f
Xwc1b c1b vss cparasitic C=60f
Xwc0b c0b vss cparasitic C=60f
Xwdip dip vss cparasitic C=20f
Xwdin din vss cparasitic C=20f
Xwdqp dqp vss cparasitic C=20f
Xwdqn dqn vss cparasitic C=20f
Xwnb nbias vss cparasitic C=50f
Xwpb pbias vss cparasitic C=50f
Xwtrk ntrk vss cparasitic C=50f
.ends
