# Cells and characterisation axes

# Slew axes are 10-90 % times in ps, load axes in fF. The axes are the kit's own,
# because interpolation between them stays inside a third of the arc bound (reports/grid.md).
namespace eval ovenwire::cells {
    variable table [dict create]

    # Integrated clock gates, enabled by ENA or SE
    variable icg {
        role driver
        related CLK
        pin GCLK
        sense positive_unate
        sides {ENA SE}
        states {{1 0} {0 1} {1 1}}
        inputs {CLK {ENA 1 SE 0} ENA {CLK 0 SE 0} SE {CLK 0 ENA 0}}
        slew {5 10 20 40 80 160 320}
    }
    dict set table ICGx1_ASAP7_75t_R [dict merge $icg {
        load {0.72 1.44 2.88 5.76 11.52 23.04 46.08}
        settle_ps_per_ff 10
    }]
    dict set table ICGx4_ASAP7_75t_R [dict merge $icg {
        load {1.44 2.88 5.76 11.52 23.04 46.08 92.16}
        settle_ps_per_ff 3
    }]
}
