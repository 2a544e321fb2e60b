* Ladder deck: {{net}}, {{driver}} into {{segments}} pi sections of {{layer}} and {{load}}, {{corner}}
.include "{{models}}"
.include "{{driver_netlist}}"
.include "{{load_netlist}}"
.temp {{temp}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12

* The wire's resistors scale from 0 C by their own coefficient, each at its own temperature,
* so the deck takes neither beta nor the scaling from the model code.
.model rwire r tnom=0 tc1={{coefficient}}

.param vdd={{vdd}} ramp={{ramp}} t1={{lead}} t2={{second}} tstop={{stop}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vena ena 0 {vdd}
vse se 0 0
vdata data 0 0
vclk clk 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xdriver {{driver_ports}} {{driver}}
{{wire}}
xload {{load_ports}} {{load}}

.tran {{print_step}} {tstop} 0 {{max_step}}

.meas tran near_delay_rise trig v(clk) val={vdd/2} rise=1 targ v(near) val={vdd/2} rise=1
.meas tran far_delay_rise trig v(clk) val={vdd/2} rise=1 targ v(far) val={vdd/2} rise=1
.meas tran far_slew_rise trig v(far) val={vdd*0.1} rise=1 targ v(far) val={vdd*0.9} rise=1
.meas tran near_delay_fall trig v(clk) val={vdd/2} fall=1 targ v(near) val={vdd/2} fall=1
.meas tran far_delay_fall trig v(clk) val={vdd/2} fall=1 targ v(far) val={vdd/2} fall=1
.meas tran far_slew_fall trig v(far) val={vdd*0.9} fall=1 targ v(far) val={vdd*0.1} fall=1
.end
