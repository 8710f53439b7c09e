First integrator headroom over the v1 swing

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* DAC sinking from v1p
vdp dp 0 {vdd}
vdn dn 0 0

* input through the source resistors at 0.6 V common mode
vinp sp 0 {0.6 + 0}
vinn sn 0 {0.6 + 0}

xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cmo1 cmi1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage

* CMFB1 closed and v1p shorted to v1n for the operating point
rclose cmo1 cmi1 1m
rshort v1p v1n 1m

* cmi1 holder and v1 forcing sources, open until the operating point is known
vhold hold 0 0
rhold hold cmi1 1e15
vforcep forcep 0 0.4
vforcen forcen 0 0.4
rforcep forcep v1p 1e15
rforcen forcen v1n 1e15

.csparam logic_high = {vdd}

.control
* run range low with +-65 mV per side, then range high with the step 1.25 times larger
foreach range 0 1
  if $range = 1
    echo "range high"
    alter vrange dc = $&logic_high
    set swing = 0.08125
  else
    echo "range low"
    set swing = 0.065
  end

  * find the operating point with both loops closed
  alter vinp dc = 0.6
  alter vinn dc = 0.6
  alter rclose = 1m
  alter rshort = 1m
  alter rhold = 1e15
  alter rforcep = 1e15
  alter rforcen = 1e15
  op
  let cm_now = v(v1p)
  let cmi_now = v(cmi1)
  set cm = "$&cm_now"
  set cmi = "$&cmi_now"
  echo "v1 common mode $cm V, cmi1 $cmi V"

  * hold cmi1 there and force v1p and v1n about the common mode
  alter vhold dc = $cmi
  alter rhold = 1m
  alter rclose = 1e15
  alter rshort = 1e15
  alter rforcep = 1m
  alter rforcen = 1m
  set tail_worst = 10
  set pair_worst = 10
  set cascode_worst = 10
  set load_worst = 10
  set dac_worst = 10
  foreach vid -0.25 0 0.25
    alter vinp dc = 0.6 + $vid / 2
    alter vinn dc = 0.6 - $vid / 2
    foreach sign 1 -1
      alter vforcep dc = $cm + $sign * $swing
      alter vforcen dc = $cm - $sign * $swing
      op
      let top = max(max(v(xfirst.xint.sa), v(xfirst.xint.sb)), max(v(xfirst.xint.sxa), v(xfirst.xint.sxb)))
      let tail = v(vdda) - top
      let pair = min(min(v(xfirst.xint.sa) - v(xfirst.xint.da), v(xfirst.xint.sb) - v(xfirst.xint.db)), min(v(xfirst.xint.sxa) - v(xfirst.xint.dxa), v(xfirst.xint.sxb) - v(xfirst.xint.dxb)))
      let cascode = min(min(v(xfirst.xint.da) - v(v1n), v(xfirst.xint.db) - v(v1p)), min(v(xfirst.xint.dxa) - v(v1p), v(xfirst.xint.dxb) - v(v1n)))
      let load = min(v(xfirst.xint.lpu), v(xfirst.xint.lnu))
      let dac = v(xfirst.xdac.sinkm) - v(xfirst.xdac.sinks)
      if tail < $tail_worst
        set tail_worst = "$&tail"
      end
      if pair < $pair_worst
        set pair_worst = "$&pair"
      end
      if cascode < $cascode_worst
        set cascode_worst = "$&cascode"
      end
      if load < $load_worst
        set load_worst = "$&load"
      end
      if dac < $dac_worst
        set dac_worst = "$&dac"
      end
    end
  end

  * report the worst of the six cases
  if $range = 1
    echo "tail_vsd_high = $tail_worst"
    echo "pair_vsd_high = $pair_worst"
    echo "cascode_vsd_high = $cascode_worst"
    echo "load_pair_vds_high = $load_worst"
    echo "dac_unit_vds_high = $dac_worst"
    echo "v1_cm_high = $cm"
  else
    echo "tail_vsd = $tail_worst"
    echo "pair_vsd = $pair_worst"
    echo "cascode_vsd = $cascode_worst"
    echo "load_pair_vds = $load_worst"
    echo "dac_unit_vds = $dac_worst"
    echo "v1_cm = $cm"
  end
end
.endc
.end
