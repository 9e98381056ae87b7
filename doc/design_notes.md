# Design notes

Each design failure met on the way is kept here with its cause and its fix, followed by the runs made outside CI at the crossings of the specification's ranges. Figures name their run and view. All runs so far are on the schematic.

## Failures and fixes

### Bias start-up took 5 to 10 us with the mirror gates on the core

The first bias cell drove pbias straight from the core's PMOS diode. With 30 pF of mirror gates on pbias, the scratch start-up run (1 us supply ramp, tt) settled to 2% only after 5.1 us, and with 70 pF after 9.4 us. The beta multiplier's loop gain is close to one near its working point, so the pbias pole sets a slow approach. The fix is an output branch: three NMOS copies of the core current feed a diode of their own (W=40u L=0.5u), which is pbias. The same run then settles in 0.96 us at tt, ss_cold and ff_hot with 70 pF on pbias.

### Output copy of the bias current ran 26% high

The output copies sit at a drain voltage of about 0.75 V against 0.33 V on the core diode. At L = 1 um that channel-length modulation added 26% to each copy, so four copies gave 12.9 uA per 10 uA unit at tt. Three copies give 9.8 uA at tt, 5.5 uA at ss_cold and 15.1 uA at ff_hot (scratch .op, schematic).

### A missing start-up branch is not seen on a 1 us ramp

The first planted start-up fault tied the start-up pull-down to the wrong gate, and a second removed the start-up device. Both channels still started within 1 us on the ramp, because pcore lags the rising supply on its own junction capacitance and turns the PMOS mirror on. The start-up branch matters for slow ramps, which the bench does not make. The planted fault is therefore a start-up branch that never releases (pull-up drawn as a switch), which the bench catches through the working-current window.
