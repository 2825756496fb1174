herpipe compensation testbench: small-signal figures for the CkI expression
* ============================================================================
* compensation.sp  -  gm and node capacitances of ota1 and ota2 in the MDAC
* ============================================================================
* Run on the schematic (signoff sim --schematic), because it reads devices
* by name. herpipe/compensation.py evaluates the CkI expression from what it
* prints.

.include benches/stage1_hold.inc

.csparam vsupply = {vdd}

.control
let supply = vsupply
set vsup = "$&supply"

foreach stage xs1 xs2
  strcmp same $stage xs2
  if $same = 0
    * hold b: stage 2 amplifies into the sampling load of stage 3
    alter vap1 dc = $vsup
    alter vap1b dc = 0
    alter vap1e dc = $vsup
    alter vap1eb dc = 0
    alter vap2 dc = 0
    alter vap2b dc = $vsup
    alter valat dc = 0
    alter vbp1 dc = 0
    alter vbp1b dc = $vsup
    alter vbp1e dc = 0
    alter vbp1eb dc = $vsup
    alter vbp2 dc = $vsup
    alter vbp2b dc = 0
    alter vblat dc = $vsup
    alter rq1h = 1t
    alter rq1i = 1t
    alter rq1l = 1t
    alter rq1m = 1t
    alter rq2h = 50
    alter rq2i = 50
    alter rq2l = 50
    alter rq2m = 50
  end
  op

  * first-stage output node bp: the output gate and the three drains on it
  let c1 = @n.{$stage}.xota.xm5p.nsg13_lv_nmos[cgg]
  foreach device xm4p.nsg13_lv_pmos xm9p.nsg13_lv_nmos xmcp.nsg13_lv_pmos
    let c1 = c1 + @n.{$stage}.xota.{$device}[cdd] + @n.{$stage}.xota.{$device}[cjd]
  end
  let c1 = c1 + 3e-15

  * output node: drains, Ck, the CMFB capacitor, Cf in series with Cs and
  * the input gate, and what the output drives besides
  let cdrain = @n.{$stage}.xota.xm5p.nsg13_lv_nmos[cdd] + @n.{$stage}.xota.xm5p.nsg13_lv_nmos[cjd]
  let cdrain = cdrain + @n.{$stage}.xota.xm8p.nsg13_lv_pmos[cdd] + @n.{$stage}.xota.xm8p.nsg13_lv_pmos[cjd]
  let ck = @c.{$stage}.xota.xckp.c1[capacitance]
  let cc = @c.{$stage}.xcmfb.xccp.c1[capacitance]
  let cf = 2*@c.{$stage}.xcap.xcf1p.c1[capacitance]
  let cs = 2*@c.{$stage}.xcap.xcs1p.c1[capacitance]
  let cin = @n.{$stage}.xota.xm1.nsg13_lv_pmos[cgg]
  let cfeedback = cf*(cs + cin)/(cf + cs + cin)
  strcmp same $stage xs1
  if $same = 0
    * stage 2 sampling: its four capacitors, two comparator gates, 15 fF wire
    let cnext = 4*@c.xs2.xcap.xcs1p.c1[capacitance] + 2*@n.xs2.xchi.xinp.nsg13_lv_nmos[cgg] + 15e-15
  else
    let cnext = 165e-15 + 15e-15
  end
  let cp = cdrain + ck + cc + cfeedback + cnext
  let beta = cf/(cf + cs + cin)

  * buffer input node ap: input drain, sink drain, cascode source
  let cap = @n.{$stage}.xota.xm1.nsg13_lv_pmos[cdd] + @n.{$stage}.xota.xm1.nsg13_lv_pmos[cjd]
  let cap = cap + @n.{$stage}.xota.xm3p.nsg13_lv_nmos[cdd] + @n.{$stage}.xota.xm3p.nsg13_lv_nmos[cjd]
  let cap = cap + @n.{$stage}.xota.xm9p.nsg13_lv_nmos[css] + @n.{$stage}.xota.xm9p.nsg13_lv_nmos[cjs] + 3e-15

  let gm12 = @n.{$stage}.xota.xm1.nsg13_lv_pmos[gm]
  let gm5 = @n.{$stage}.xota.xm5p.nsg13_lv_nmos[gm]
  let gm9 = @n.{$stage}.xota.xm9p.nsg13_lv_nmos[gm]
  let gm12_us = gm12*1e6
  let gm5_us = gm5*1e6
  let gm9_us = gm9*1e6
  let c1_ff = c1*1e15
  let cp_ff = cp*1e15
  let ck_ff = ck*1e15
  let ap_pole_mhz = gm9/(2*pi*cap)/1e6
  echo "{$stage}_gm12_us = $&gm12_us"
  echo "{$stage}_gm5_us = $&gm5_us"
  echo "{$stage}_gm9_us = $&gm9_us"
  echo "{$stage}_c1_ff = $&c1_ff"
  echo "{$stage}_cp_ff = $&cp_ff"
  echo "{$stage}_ck_ff = $&ck_ff"
  echo "{$stage}_beta = $&beta"
  echo "{$stage}_ap_pole_mhz = $&ap_pole_mhz"
end
.endc
.include benches/cpu.inc

.end
