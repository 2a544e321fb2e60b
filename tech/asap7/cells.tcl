# Cells and characterisation axes

# Slew axes are 10-90 % times in ps, load axes in fF. The axes are the kit's own,
# because interpolation between them stays inside a third of the arc bound (reports/grid.md).
#
# An arc's states are the levels of the pins that it does not drive, one dict a state. On a
# clocked arc, data names the pin whose value the clock edge stores. An input's states are those
# in which its capacitance is measured, and the largest is written.
namespace eval ovenwire::cells {
    variable table [dict create]
    variable slews {5 10 20 40 80 160 320}
    variable loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}

    # Integrated clock gates, enabled by ENA or SE
    variable icg [dict create role driver kind icg slew $slews outputs {GCLK {}} arcs {
        {related CLK pin GCLK type combinational sense positive_unate states {{ENA 1 SE 0} {ENA 0 SE 1} {ENA 1 SE 1}}}
    } inputs {
        CLK {{ENA 1 SE 0}} ENA {{CLK 0 SE 0}} SE {{CLK 0 ENA 0}}
    }]
    dict set table ICGx1_ASAP7_75t_R [dict merge $icg [dict create load $loads settle_ps_per_ff 10]]
    dict set table ICGx4_ASAP7_75t_R [dict merge $icg [dict create load {1.44 2.88 5.76 11.52 23.04 46.08 92.16} settle_ps_per_ff 3]]

    # Flip-flops and latches at the end of a clock net
    dict set table DFFHQNx1_ASAP7_75t_R [dict create role load kind ff slew $slews load $loads settle_ps_per_ff 10 \
        storage {ff {IQ IQN} next_state D clocked_on CLK} outputs {QN IQN} arcs {
            {related CLK pin QN type rising_edge sense non_unate states {{data D}}}
        } inputs {
            CLK {{D 0} {D 1}} D {{CLK 0}}
        }]
    dict set table SDFHx1_ASAP7_75t_R [dict create role load kind ff slew $slews load $loads settle_ps_per_ff 10 \
        storage {ff {IQ IQN} next_state "(SE * SI) + (!SE * D)" clocked_on CLK} outputs {QN IQN} arcs {
            {related CLK pin QN type rising_edge sense non_unate states {
                {data D SE 0 SI 0} {data D SE 0 SI 1} {data SI SE 1 D 0} {data SI SE 1 D 1}
            }}
        } inputs {
            CLK {{SE 0 D 0 SI 0} {SE 0 D 1 SI 1} {SE 1 D 0 SI 0} {SE 1 D 1 SI 1}}
            D {{CLK 0 SE 0 SI 0}} SE {{CLK 0 D 0 SI 1}} SI {{CLK 0 SE 1 D 0}}
        }]
    dict set table DLLx1_ASAP7_75t_R [dict create role load kind latch slew $slews load $loads settle_ps_per_ff 10 \
        storage {latch {IQ IQN} enable !CLK data_in D} outputs {Q IQ} arcs {
            {related CLK pin Q type falling_edge sense non_unate states {{data D}}}
            {related D pin Q type combinational sense positive_unate states {{CLK 0}}}
        } inputs {
            CLK {{D 0} {D 1}} D {{CLK 0}}
        }]
    dict set table DHLx1_ASAP7_75t_R [dict create role load kind latch slew $slews load $loads settle_ps_per_ff 10 \
        storage {latch {IQ IQN} enable CLK data_in D} outputs {Q IQ} arcs {
            {related CLK pin Q type rising_edge sense non_unate states {{data D}}}
            {related D pin Q type combinational sense positive_unate states {{CLK 1}}}
        } inputs {
            CLK {{D 0} {D 1}} D {{CLK 1}}
        }]

    # Logic cells, so that a design maps with the written library alone
    dict set table INVx1_ASAP7_75t_R [dict create role mapping kind logic slew $slews load $loads settle_ps_per_ff 10 \
        outputs {Y !A} arcs {
            {related A pin Y type combinational sense negative_unate states {{}}}
        } inputs {
            A {{}}
        }]
    dict set table NAND2xp5_ASAP7_75t_R [dict create role mapping kind logic slew $slews load $loads settle_ps_per_ff 10 \
        outputs {Y "!(A * B)"} arcs {
            {related A pin Y type combinational sense negative_unate states {{B 1}}}
            {related B pin Y type combinational sense negative_unate states {{A 1}}}
        } inputs {
            A {{B 1}} B {{A 1}}
        }]
    dict set table BUFx2_ASAP7_75t_R [dict create role mapping kind logic slew $slews load $loads settle_ps_per_ff 5 \
        outputs {Y A} arcs {
            {related A pin Y type combinational sense positive_unate states {{}}}
        } inputs {
            A {{}}
        }]
}
