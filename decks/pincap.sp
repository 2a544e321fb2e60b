* Pin capacitance deck: {{cell}} pin {{pin}}, rise then fall, {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
* A shunt of 1 Tohm on every node gives the latches' floating nodes a DC path,
* without which some operating points (ICGx4 at ff) do not converge.
* An abstol of 0.1 nA in place of 1 pA cuts the Newton iterations of the flops several times over
* and moved no delay or slew by more than 0.32 % at the grid's corners and centre (reports/abstol.md).
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

.param vdd={{vdd}} ramp={{ramp}} t1={{lead}} t2={{second}} tstop={{stop}}

* supplies and side pins
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sides}}

* the pin: a pulse that stores the state's data in a flop or latch, then the measured swing
vpin {{pin_node}} 0 pwl({{pin_wave}})

xdut {{ports}} {{cell}}
{{loads}}

.tran {{print_step}} {tstop} 0 {{max_step}} {{start}}

* charge into the pin over each swing, less the standing current
.meas tran standing_high avg i(vpin) from={t2-0.1*(t2-t1)} to={t2}
.meas tran standing_low avg i(vpin) from={tstop-0.1*(tstop-t2)} to={tstop}
.meas tran charge_rise integ i(vpin) from={t1} to={t2}
.meas tran charge_fall integ i(vpin) from={t2} to={tstop}
.end
