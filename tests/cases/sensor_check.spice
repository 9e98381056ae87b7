sensor pair on an ideal charge amplifier
.param fcarrier=2meg cpar=2p vdd=1.2
.include ROOT/benches/sensor.spice
Vdelta delta 0 dc 1
Bcarrier fc 0 V={fcarrier}
Eamp out 0 vcm sense 1e6
Cint out sense 0.5p
Rint out sense 2meg
.control
ac lin 1 2meg 2meg
wrdata sensor_ac.txt v(out)
tran 2n 4u 0 2n
wrdata sensor_tran.txt v(out) v(delta) v(fc)
.endc
.end
