First transconductor current over v_id and v1

* bias and DAC as schematics when integrator1 is judged alone
.include build/netlist/bias.spice
.include build/netlist/dac.spice

.include benches/chain_cells.spice
.include benches/chain_supplies.spice
.include benches/gm1_circuit.spice

.csparam logic_high = {vdd}

.control
* hold v1 with the short's source, CMFB1 still closed, and sweep v_id at each level
* The short then carries (i_od(v_id, v1) - I_dac) / 2, with the DAC sinking from v1p.
set wr_singlescale
set appendwrite
foreach level 0 1
  if $level = 1
    echo "range high"
    alter vrange dc = $&logic_high
    set file = gm1_v1_sweep_high.txt
  else
    echo "range low"
    set file = gm1_v1_sweep.txt
  end
  foreach v1 -0.20 -0.18 -0.16 -0.14 -0.12 -0.10 -0.08 -0.06 -0.04 -0.02 0.00 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20
    alter vshort dc = $v1
    dc vinp 0.47 0.73 2m
    let vid = 2 * v(sp) - 1.2
    let i_short = i(vshort)
    let v1d = v(v1p) - v(v1n)
    setscale vid
    wrdata $file i_short v1d
  end
  echo "sweeps written to $file"
end
.endc
.end
