two-pole loop of known margin
* A loop of gain 1000, poles at 1 kHz and 1 MHz, driven through 1 kOhm into
* a 10 kOhm input, broken and injected exactly as benches/loop.sp does: the
* loop gain is 1000 x 10/11 over the two poles (phase margin 53.83 deg at
* 733.2 kHz). Ideal elements: a test input, not part of the design.
E1 a 0 x 0 -1000
R1 a b 1k
C1 b 0 159.155n
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 159.155p
E3 e 0 d 0 1
Ro e y 1k
Vinj x y dc 0 ac 1
Iinj 0 x dc 0 ac 0
Rin x 0 10k

.control
op
ac dec 20 1 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
wrdata loop_main.txt ac1.v(x) ac1.v(y) i(vinj)
.endc
.end
