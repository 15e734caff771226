* residue amplifier offset in reset
* ------------------------------------------------------------------------------
* raoffset.sp  --  residue amplifier offset in unity-gain reset
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- bench cells

.include ampcells.sp

* ---------------------------------------------------------------- reset

* In reset the summing node and out are joined, so the output sits at vcm plus
* the OTA's own offset. It is the level that C_f and the top plates hold, and
* the model draws it once for each mismatch sample.

vdd    vddi  0     {vdd}
rdd    vddi  vdd   1
vcm    vcmi  0     0.75
rcm    vcmi  vcm   500
xib    ib    vdd   0     ibsrc
xlev   hi    lo    vdd   0     levels
xdrv   hi    rst   rstb  pd    pdb   vdd   0  drive
xdut   sum   out   vcm   ib    rst   rstb  pd   pdb   vdd   0  resamp

* ---------------------------------------------------------------- analysis

.control
  op
  let offset_mv = (v(out) - v(vcm)) * 1e3
  let supply    = v(vdd)
  echo supply_v = $&supply
  echo offset_mv = $&offset_mv
.endc

.end
