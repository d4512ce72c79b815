* model pixel: readout current of one pixel through the column switch against its photodiode level
* A bench source holds x in place of the virtual ground, so this characterises the pixel alone. The model
* bench sets vx to the level at which the virtual ground holds x in its chain run.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* sweep from a little above the reset level down past the 0.2 V full-scale swing
.param vx={vdd-0.15}
.param pd_high={vdd-1.25+0.03} pd_low={vdd-1.25-0.25} pd_step=2m
.csparam pd_high={pd_high}
.csparam pd_low={pd_low}
.csparam pd_step={pd_step}

Vdd vdd 0 {vdd}
Vx x 0 {vx}
Vvrst vrst 0 {vdd-1.25}
Vpd pd 0 {vdd-1.25}
Xpix col 0 0 pd vrst vdd 0 pixel
Xsw col x 0 vdd colsw

* tight tolerances, because a 5 mV step of pd moves the current by only 60 nA
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(Vx)
dc Vpd $&pd_low $&pd_high $&pd_step
wrdata pixel.txt i(Vx)
.endc
.end
