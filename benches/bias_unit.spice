gyro_readout bias unit current
Vdd vdd 0 pwl(0 0 1u {vdd})
Xbias vdd 0 pbias nbias vdd bias

* bench copy of pbias
* Forty units at the OTA mirrors' L, as in the charge amplifier's tail, so the
* copy's own mismatch stays near 0.3% of the unit. Its drain follows pbias, so
* it runs at the diode's own Vds.
Xcopy copy pbias vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
Vcopy copy hold 0
Ehold hold 0 pbias 0 1

* A transient rather than an operating point, which could settle in the
* zero-current state.
.control
save i(vdd) i(vcopy)
tran 10n 10u 0 10n
meas tran copy_avg avg i(vcopy) from=9u to=10u
meas tran vdd_avg avg i(vdd) from=9u to=10u
let unit_ua = 1e6 * copy_avg / 40
let cell_ua = -1e6 * vdd_avg - 1e6 * copy_avg
echo "unit_ua = $&unit_ua"
echo "cell_ua = $&cell_ua"
.endc
.end
