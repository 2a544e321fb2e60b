* Output current deck: {{cell}} CLK to GCLK held at {{level}} V, both edges, {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
* The options are those of the arc decks (decks/arc.sp), for the same reasons.
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 rshunt=1e12 abstol=1e-10

* Each edge's window runs from the start of its clock ramp to the next ramp, or to the end.
* It is the arc deck's window with no load, three ramps and 60 ps, because the held output
* takes no charge and only the internal stages must settle. The reader checks that they have,
* and the run is repeated with twice the window where they have not.
.param vdd={{vdd}} slew={{slew}} level={{level}}
.param ramp={{ramp}} ramp_fall={{ramp_fall}} t1={{lead}} t2={{second}} tstop={{stop}}
.param cross1={{cross_first}} cross2={{cross_second}}

* supplies and side pins
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sides}}

* clock: a straight ramp up, then down
vrelated {{related_node}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp_fall} 0)

xdut {{ports}} {{cell}}

* output held at the level; i(vout) is the current from the cell into the node
vout {{pin_node}} 0 {level}

.tran {{print_step}} {tstop} 0 {{max_step}}

* write the output current at every time point
.control
set wr_singlescale
set wr_vecnames
run
wrdata {{wave}} i(vout)
.endc
.end
