* Arc deck: {{cell}} {{related}} to {{pin}}, both edges, {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
* A shunt of 1 Tohm on every node gives the latches' floating nodes a DC path,
* without which some operating points (ICGx4 at ff) do not converge.
* An abstol of 0.1 nA in place of 1 pA cuts the Newton iterations of the flops several times over
* and moved no delay or slew by more than 0.32 % at the grid's corners and centre (reports/abstol.md).
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

.param vdd={{vdd}} slew={{slew}} load={{load}}
.param ramp={{ramp}} ramp_fall={{ramp_fall}} t1={{lead}} t2={{second}} tstop={{stop}}

* supplies and side pins
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sides}}

* related pin: a straight ramp up, then down
vrelated {{related_node}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp_fall} 0)

xdut {{ports}} {{cell}}
{{loads}}

.tran {{print_step}} {tstop} 0 {{max_step}}

* first edge of the related pin
.meas tran delay_{{first}} trig v({{related_node}}) val={vdd*{{input_rise}}} rise=1 targ v({{pin_node}}) val={vdd*{{output_first}}} {{first}}=1
.meas tran transition_{{first}} trig v({{pin_node}}) val={vdd*{{start_first}}} {{first}}=1 targ v({{pin_node}}) val={vdd*{{end_first}}} {{first}}=1
.meas tran settled_first find v({{pin_node}}) at={t2}

* second edge of the related pin
.meas tran delay_{{second_edge}} trig v({{related_node}}) val={vdd*{{input_fall}}} fall=1 targ v({{pin_node}}) val={vdd*{{output_second}}} {{second_edge}}=1
.meas tran transition_{{second_edge}} trig v({{pin_node}}) val={vdd*{{start_second}}} {{second_edge}}=1 targ v({{pin_node}}) val={vdd*{{end_second}}} {{second_edge}}=1
.meas tran settled_second find v({{pin_node}}) at={{settled}}
.end
