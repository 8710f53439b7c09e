DECANT active: supply current while converting at zero input
.param vid=0 vid_release=0 trelease=1 ten=2u range_high=0
.include benches/modulator_fixture.spice

.control
save v(valid) i(vdda) i(vccd) i(viref)
* run the wake-up and 64 clocks of conversion
echo "phase: wake-up and conversion, 90 us"
tran 2n 90u 0 50n
echo "phase: averaging the supply currents over 64 clocks after valid"
meas tran t_valid WHEN v(valid)=0.9 RISE=1
let t_end = t_valid + 64 * 976.5625n
meas tran i_vdda AVG i(vdda) from=$&t_valid to=$&t_end
meas tran i_vccd AVG i(vccd) from=$&t_valid to=$&t_end
meas tran i_ref AVG i(viref) from=$&t_valid to=$&t_end
let idd_ua = (-i_vdda - i_vccd + i_ref) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
