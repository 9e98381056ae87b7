ideal two-pole loop with known phase margin
* OTA gain 1000 with poles at 1 kHz and 30 MHz, 1 kOhm output resistance,
* divider of two 10 kOhm and 1 pF on fb
Vcm vcm 0 0
E1 n1 0 vcm inn 1000
R1 n1 n2 1
C1 n2 0 {1/(2*3.141592653589793*1e3)}
E2 n3 0 n2 0 1
R2 n3 n4 1
C2 n4 0 {1/(2*3.141592653589793*30e6)}
E3 n5 0 n4 0 1
Ro n5 out 1k
Vinj fb out dc 0 ac 0
Iinj 0 fb dc 0 ac 0
Rf fb inn 10k
Rg inn 0 10k
CL fb 0 1p
* from 1 Hz, so the DC gain is read three decades under the first pole
.control
alter @Vinj[acmag] = 1
ac dec 50 1 1g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 1 1g
let vid = ac1.v(inn) - ac1.v(vcm)
wrdata loop.txt ac1.v(out) ac1.v(fb) vid ac2.i(Vinj)
.endc
.end
