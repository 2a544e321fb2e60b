* Clocked arc deck: {{cell}} {{related}} to {{pin}} at the {{active}} edge, both edges, {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
* A shunt of 1 Tohm on every node gives the latches' floating nodes a DC path.
* An abstol of 0.1 nA in place of 1 pA cuts the Newton iterations of the flops several times over
* and moved no delay or slew by more than 0.32 % at the grid's corners and centre (reports/abstol.md).
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

.param vdd={{vdd}} slew={{slew}} load={{load}}
.param t1={{t1}} t2={{t2}} tstop={{stop}}

* supplies and side pins
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sides}}

* clock: an edge that stores a 0, then the measured edges that store a 1 and a 0
vclock {{related_node}} 0 pwl({{clock_wave}})

* data: 0, then 1 and 0 again, each move made while the cell holds
vdata {{data_node}} 0 pwl({{data_wave}})

xdut {{ports}} {{cell}}
{{loads}}

* Start from no charge on any node, since the operating point of a lone flop does not always
* converge; the first clock edge stores a known value, which the measure ready confirms.
.tran {{print_step}} {tstop} 0 {{max_step}} uic

.meas tran ready find v({{pin_node}}) at={t1}

* edge that stores a 1
.meas tran delay_{{first}} trig v({{related_node}}) val={vdd*{{input_active}}} {{active}}=1 td={t1} targ v({{pin_node}}) val={vdd*{{output_first}}} {{first}}=1 td={t1}
.meas tran transition_{{first}} trig v({{pin_node}}) val={vdd*{{start_first}}} {{first}}=1 td={t1} targ v({{pin_node}}) val={vdd*{{end_first}}} {{first}}=1 td={t1}
.meas tran settled_first find v({{pin_node}}) at={t2}

* edge that stores a 0
.meas tran delay_{{second_edge}} trig v({{related_node}}) val={vdd*{{input_active}}} {{active}}=1 td={t2} targ v({{pin_node}}) val={vdd*{{output_second}}} {{second_edge}}=1 td={t2}
.meas tran transition_{{second_edge}} trig v({{pin_node}}) val={vdd*{{start_second}}} {{second_edge}}=1 td={t2} targ v({{pin_node}}) val={vdd*{{end_second}}} {{second_edge}}=1 td={t2}
.meas tran settled_second find v({{pin_node}}) at={{settled}}
.end
