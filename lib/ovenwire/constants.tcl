# Material constants of the paper

# Copper and insulator as the paper states them (Section 3); rho_metal is at 0 C
namespace eval ovenwire::constants {
    variable k_metal 386.0
    variable k_insulator 0.12
    variable beta 4.3e-3
    variable rho_metal 2.2e-8
    variable j_limit 9.95e9
}
