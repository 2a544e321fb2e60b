* Ladder deck: {{net}}, {{driver}} into {{segments}} pi sections of {{layer}} and {{load}}, {{corner}}, wire {{wire}}
.include "{{models}}"
.include "{{driver_netlist}}"
.include "{{load_netlist}}"
.temp {{temp}}
* An abstol of 0.1 nA in place of 1 pA cuts the Newton iterations of the load's flop several
* times over and moved no figure by more than 0.15 % on two long nets (reports/ladder.md).
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

* Copper's temperature coefficient from 0 C is stated here and not taken from the model, so
* that a wrong beta in the model cannot move this reference. Each section's resistance at the
* layer RC's reference temperature is brought to 0 C by the same coefficient.
.param tc=4.3e-3 tref={{reference}}
.model rwire r tnom=0 tc1=4.3e-3

.param vdd={{vdd}} ramp={{ramp}} ramp_fall={{ramp_fall}} t0={{lead}} t1={{first}} t2={{second}} tstop={{stop}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vena ena 0 {vdd}
vse se 0 0
vdata data 0 0

* A first pulse stores the load's data of 0, then the measured rise and fall
vclk clk 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+(t1-t0)/2} {vdd} {t0+(t1-t0)/2+ramp_fall} 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp_fall} 0)

xdriver {{driver_ports}} {{driver}}
{{wire_lines}}
xload {{load_ports}} {{load}}

* Start from no charge on any node, since the operating point of a lone flop does not always
* converge; the first pulse leaves the far end low, which the measure ready confirms.
.tran {{print_step}} {tstop} 0 {{max_step}} uic

.meas tran ready find v(far) at={t1}

* rise
.meas tran near_delay_rise trig v(clk) val={vdd*{{input_rise}}} rise=1 td={t1} targ v(near) val={vdd*{{output_rise}}} rise=1 td={t1}
.meas tran far_delay_rise trig v(clk) val={vdd*{{input_rise}}} rise=1 td={t1} targ v(far) val={vdd*{{output_rise}}} rise=1 td={t1}
.meas tran near_slew_rise trig v(near) val={vdd*{{lower_rise}}} rise=1 td={t1} targ v(near) val={vdd*{{upper_rise}}} rise=1 td={t1}
.meas tran far_slew_rise trig v(far) val={vdd*{{lower_rise}}} rise=1 td={t1} targ v(far) val={vdd*{{upper_rise}}} rise=1 td={t1}
.meas tran settled_rise find v(far) at={t2}

* fall
.meas tran near_delay_fall trig v(clk) val={vdd*{{input_fall}}} fall=1 td={t2} targ v(near) val={vdd*{{output_fall}}} fall=1 td={t2}
.meas tran far_delay_fall trig v(clk) val={vdd*{{input_fall}}} fall=1 td={t2} targ v(far) val={vdd*{{output_fall}}} fall=1 td={t2}
.meas tran near_slew_fall trig v(near) val={vdd*{{upper_fall}}} fall=1 td={t2} targ v(near) val={vdd*{{lower_fall}}} fall=1 td={t2}
.meas tran far_slew_fall trig v(far) val={vdd*{{upper_fall}}} fall=1 td={t2} targ v(far) val={vdd*{{lower_fall}}} fall=1 td={t2}
.meas tran settled_fall find v(far) at={{settled}}
.end
