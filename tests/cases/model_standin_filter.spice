* ideal stand-in for the filter in the model bench's node deck
* each node pair holds its own C and G across it, and stage 1 couples Q into I by 50 uS
.subckt filter inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b
+ cal calb hold holdb nbias pbias ncas pcas ntrk vdd vss
C1i s1ip s1in 2.1p
R1i s1ip s1in 250k
C1q s1qp s1qn 2.2p
R1q s1qp s1qn 200k
C2i s2ip s2in 2.3p
R2i s2ip s2in 125k
C2q s2qp s2qn 2.4p
R2q s2qp s2qn 100k
Gqi s1in s1ip s1qp s1qn 50u
Rc1 s1ip 0 1meg
Rc2 s1in 0 1meg
Rc3 s1qp 0 1meg
Rc4 s1qn 0 1meg
Rc5 s2ip 0 1meg
Rc6 s2in 0 1meg
Rc7 s2qp 0 1meg
Rc8 s2qn 0 1meg
Ry1 yip 0 1meg
Ry2 yin 0 1meg
Ry3 yqp 0 1meg
Ry4 yqn 0 1meg
.ends
