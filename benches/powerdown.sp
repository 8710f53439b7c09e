DECANT powerdown: analog current with en low and the clock running
.param vid=0 vid_release=0 trelease=1 ten=1 range_high=0
.include benches/modulator_fixture.spice

.control
save i(vdda) i(viref)
* hold en low and let the power-down state settle
echo "phase: en low, 30 us"
tran 5n 30u 0 20n
echo "phase: averaging the analog supply and reference currents from 10 to 30 us"
meas tran i_vdda AVG i(vdda) from=10u to=30u
meas tran i_ref AVG i(viref) from=10u to=30u
let ipd_na = (-i_vdda + i_ref) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
