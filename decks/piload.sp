* Pi-load deck: {{cell}} CLK to GCLK into C1, R and C2 of a uniform wire, both edges, {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
* The options are those of the arc decks (decks/arc.sp), for the same reasons.
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

.param vdd={{vdd}} slew={{slew}} c1={{c1}} rpi={{r}} c2={{c2}}
.param ramp={{ramp}} ramp_fall={{ramp_fall}} t1={{lead}} t2={{second}} tstop={{stop}}

* supplies and side pins
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sides}}

* clock: a straight ramp up, then down
vrelated {{related_node}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp_fall} 0)

xdut {{ports}} {{cell}}

* pi load: C1 at the driver pin, R to the far node, C2 there
cpi1 {{pin_node}} 0 {c1}
rpi {{pin_node}} far {rpi}
cpi2 far 0 {c2}

.tran {{print_step}} {tstop} 0 {{max_step}}

* first edge of the clock, at the pin and at the far node
.meas tran delay_{{first}} trig v({{related_node}}) val={vdd*{{input_rise}}} rise=1 targ v({{pin_node}}) val={vdd*{{output_first}}} {{first}}=1
.meas tran transition_{{first}} trig v({{pin_node}}) val={vdd*{{start_first}}} {{first}}=1 targ v({{pin_node}}) val={vdd*{{end_first}}} {{first}}=1
.meas tran far_delay_{{first}} trig v({{related_node}}) val={vdd*{{input_rise}}} rise=1 targ v(far) val={vdd*{{output_first}}} {{first}}=1
.meas tran far_transition_{{first}} trig v(far) val={vdd*{{start_first}}} {{first}}=1 targ v(far) val={vdd*{{end_first}}} {{first}}=1
.meas tran settled_first find v(far) at={t2}

* second edge of the clock
.meas tran delay_{{second_edge}} trig v({{related_node}}) val={vdd*{{input_fall}}} fall=1 targ v({{pin_node}}) val={vdd*{{output_second}}} {{second_edge}}=1
.meas tran transition_{{second_edge}} trig v({{pin_node}}) val={vdd*{{start_second}}} {{second_edge}}=1 targ v({{pin_node}}) val={vdd*{{end_second}}} {{second_edge}}=1
.meas tran far_delay_{{second_edge}} trig v({{related_node}}) val={vdd*{{input_fall}}} fall=1 targ v(far) val={vdd*{{output_second}}} {{second_edge}}=1
.meas tran far_transition_{{second_edge}} trig v(far) val={vdd*{{start_second}}} {{second_edge}}=1 targ v(far) val={vdd*{{end_second}}} {{second_edge}}=1
.meas tran settled_second find v(far) at={{settled}}
.end
