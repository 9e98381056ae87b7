gyro_readout power-down and wake-up with the clock running
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Bcarrier fc 0 V={fcarrier}

* +10 fF held through the whole run
Vdelta delta 0 10

* en falls at 30 us and rises at 50 us. The output settles from the
* operating point first, so that the level after wake-up can be set beside
* the level before. The run goes on 60 us after en rises, because a wake-up
* near the 50 us limit must still read as what it is.
.param en_low=30u en_high=50u

.control
save v(fc) v(out) i(vdd) v(en) v(vdd) v(xchip.xbias.kick) v(xchip.xdemod.gate_n_in) v(xchip.xdemod.gate_p_in) v(xchip.xdemod.gate_n_inv) v(xchip.xdemod.gate_p_inv) v(xchip.xfilter.inp)
tran 5n 110u 0 5n
let idd = -i(vdd)
wrdata power_down.txt v(fc) v(out) idd v(en) v(vdd) v(xchip.xbias.kick) v(xchip.xdemod.gate_n_in) v(xchip.xdemod.gate_p_in) v(xchip.xdemod.gate_n_inv) v(xchip.xdemod.gate_p_inv) v(xchip.xfilter.inp)
.endc
.end
