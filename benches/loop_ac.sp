Loop time constants of both integrators

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* reset off, as while converting
vrst rst 0 0

* DAC static on v1p; the cells are symmetric, so the other state mirrors it
vdp dp 0 {vdd}
vdn dn 0 0

* quantizer latch preset, so the idle latch has a defined state
vqrst qrst 0 {vdd}

* input at 0.6 V common mode through the source resistors, the AC drive split
* between the sides and the servo output subtracted; the 0.6 V common mode is
* set by the specification, not by the supply
vinp sp_ac 0 dc {0.6 + 0} ac 0.5
vinn sn_ac 0 dc {0.6 + 0} ac 0.5 180
esp sp sp_ac servo 0 -0.5
esn sn sn_ac servo 0 0.5

* cells as in the modulator, both common-mode loops closed
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cm1 cm1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage
xsecond vdda 0 v1p v1n v2p v2n cm2 cm2 rst bias_en pb_tail2 pb_cmfb vcm2 second_stage
xquant vdda 0 v2p v2n 0 qrst qdp qdn q quantizer_stage

* differential DC servo from v1 back to the source
* The open integrators would rail on the static DAC current, so the servo
* integrates v1p - v1n and moves the input until the TCC balances the DAC
* (v_id near +-250 mV). Its loop crosses unity below 1 mHz. Every gain below
* is a ratio of node voltages inside the servo loop, so the servo drops out of it.
gservo 0 servo v1p v1n 1u
cservo servo 0 1
rservo servo 0 1e12

* AC shorts for the transconductances, off until altered
vs1p v1p s1p 0
vs1n v1n s1n 0
cs1p s1p 0 1e-18
cs1n s1n 0 1e-18
vs2p v2p s2p 0
vs2n v2n s2n 0
cs2p s2p 0 1e-18
cs2n s2n 0 1e-18

.csparam logic_high = {vdd}

.control
save sp sn v1p v1n v2p v2n servo vs1p#branch vs1n#branch vs2p#branch vs2n#branch

* take every figure at range low, then again at range high
foreach level 0 1
  if $level = 1
    echo "range high"
    alter vrange dc = $&logic_high
  end
  alter cs1p = 1e-18
  alter cs1n = 1e-18
  alter cs2p = 1e-18
  alter cs2n = 1e-18

  * check that the servo holds the TCC inside its flat range
  * With range high the static DAC needs 25 % more input than the modulator ever
  * gives the TCC, so the limit grows with it.
  op
  let vid_dc = v(sp) - v(sn)
  let vid_limit = 0.3 * (1 + 0.25 * $level)
  echo "servo holds v_id at $&vid_dc V against the static DAC current"
  if abs(vid_dc) > vid_limit
    echo "the DAC current needs more than $&vid_limit V at the input, so the TCC is saturated"
    quit 1
  end

  * open run
  echo "AC run with both integrators open"
  ac dec 40 1m 100meg
  let vid = v(sp) - v(sn)
  let v1d = v(v1p) - v(v1n)
  let a1 = v1d / vid
  let a2 = (v(v2p) - v(v2n)) / v1d
  let servo_loop = mag(v(servo) / vid)
  set open_plot = $curplot

  * v1 at AC ground for Gm1
  echo "AC run with v1 shorted"
  alter cs1p = 1
  alter cs1n = 1
  ac dec 40 1m 100meg
  let gm1 = (i(vs1p) - i(vs1n)) / (v(sp) - v(sn))
  set gm1_plot = $curplot

  * v2 at AC ground for Gm2
  echo "AC run with v2 shorted"
  alter cs1p = 1e-18
  alter cs1n = 1e-18
  alter cs2p = 1
  alter cs2n = 1
  ac dec 40 1m 100meg
  let gm2 = (i(vs2p) - i(vs2n)) / (v(v1p) - v(v1n))
  set gm2_plot = $curplot

  setplot $open_plot
  let a1_mag = mag(a1)
  let a2_mag = mag(a2)
  let a2_phase = 180 / pi * cph(a2)
  let f = real(frequency)
  let points = length(f)

  * find where the servo has let go
  let start = -1
  let index = 0
  while index < points
    if start < 0
      if servo_loop[index] < 0.01
        let start = index
      end
    end
    let index = index + 1
  end
  if start < 0
    echo "servo loop gain never falls below 1 %"
    quit 1
  end
  let f_start = f[start]
  let a1_dc = a1_mag[start]
  let a2_dc = a2_mag[start]

  * scan for the poles, the unity gain of v1 and the zero of v2
  let pole1 = -1
  let pole2 = -1
  let unity1 = -1
  let zero2 = -1
  let index = start
  while index < points - 1
    let next = index + 1
    let step = ln(f[next] / f[index])
    if pole1 < 0
      if a1_mag[next] < a1_dc / sqrt(2)
        let weight = ln(a1_mag[index] * sqrt(2) / a1_dc) / ln(a1_mag[index] / a1_mag[next])
        let pole1 = f[index] * exp(weight * step)
      end
    end
    if pole2 < 0
      if a2_mag[next] < a2_dc / sqrt(2)
        let weight = ln(a2_mag[index] * sqrt(2) / a2_dc) / ln(a2_mag[index] / a2_mag[next])
        let pole2 = f[index] * exp(weight * step)
      end
    end
    if unity1 < 0
      if a1_mag[next] < 1
        let weight = ln(a1_mag[index]) / ln(a1_mag[index] / a1_mag[next])
        let unity1 = f[index] * exp(weight * step)
        let unity1_index = index
      end
    end
    if zero2 < 0
      if a2_phase[index] < -45
        if a2_phase[next] >= -45
          let zero2_index = index
          let zero2 = f[index]
        end
      end
    end
    let index = index + 1
  end
  if pole1 < 0 or unity1 < 0
    echo "the first integrator's pole or unity gain was not found"
    quit 1
  end

  * tell an integrating second stage from a proportional one
  * With C2 shorted, v2 is a flat copy of v1 up to the pole of the v2 nodes and its phase
  * never climbs back through -45 degrees. Its figures are then printed as found, with
  * r2c2_us at 0 and int2_pole_hz at 0 when no pole lies in the sweep.
  let integrating = 1
  if zero2 < 0
    let integrating = 0
    echo "no zero in v2/v1: the second stage is proportional, not integrating"
    let zero2_index = start
    let zero2 = f_start
    if pole2 < 0
      echo "no pole of v2/v1 in the sweep"
      let pole2 = 0
    end
  else
    if pole2 < 0
      echo "the second integrator's pole was not found"
      quit 1
    end
  end

  * C1 from the integration constant
  * C1 floats between v1p and v1n, so v1p - v1n = Gm1 v_id / (2 s C1) and
  * C1 = Gm1 / (4 pi f_unity). The grounded load of each v1 node counts half.
  let gm1_unity = mag({$gm1_plot}.gm1[unity1_index])
  let c1 = gm1_unity / (4 * pi * unity1)

  * R2 C2 from the impedance between v2p and v2n
  * With Gm2 divided out, v2 / v1 = (Gm2 / 2)(R2 + 1 / s C2) gives the impedance,
  * so the transconductor's own phase lag does not move the zero.
  let gm2_zero = {$gm2_plot}.gm2[zero2_index]
  let z2 = 2 * a2[zero2_index] / gm2_zero
  let r2c2 = 0
  if integrating > 0
    let r2c2 = -real(z2) / (2 * pi * zero2 * imag(z2))
  end

  let int1_gain_db = 20 * log10(a1_dc)
  let int1_pole_hz = pole1
  let c1_pf = 1e12 * c1
  let int2_gain_db = 20 * log10(a2_dc)
  let int2_pole_hz = pole2
  let gm2_us = 1e6 * mag(gm2_zero)
  let r2c2_us = 1e6 * r2c2
  let gm1_us = 1e6 * gm1_unity
  let r2_kohm = 1e-3 * real(z2)
  let zero2_phase_us = 1e6 / (2 * pi * zero2)
  echo "gains read at $&f_start Hz, Gm1 $&gm1_us uS at $&unity1 Hz"
  echo "R2 $&r2_kohm kOhm, zero of v2/v1 by its phase alone at $&zero2_phase_us us"
  if $level = 0
    echo "int1_gain_db = $&int1_gain_db"
    echo "int1_pole_hz = $&int1_pole_hz"
    echo "c1_pf = $&c1_pf"
    echo "int2_gain_db = $&int2_gain_db"
    echo "int2_pole_hz = $&int2_pole_hz"
    echo "gm2_us = $&gm2_us"
    echo "r2c2_us = $&r2c2_us"
    echo "int2_integrating = $&integrating"
    echo "gm1_us = $&gm1_us"
  else
    echo "int1_gain_db_high = $&int1_gain_db"
    echo "int1_pole_hz_high = $&int1_pole_hz"
    echo "c1_pf_high = $&c1_pf"
    echo "int2_gain_db_high = $&int2_gain_db"
    echo "int2_pole_hz_high = $&int2_pole_hz"
    echo "gm2_us_high = $&gm2_us"
    echo "r2c2_us_high = $&r2c2_us"
    echo "int2_integrating_high = $&integrating"
    echo "gm1_us_high = $&gm1_us"
  end
end
.endc
.end
