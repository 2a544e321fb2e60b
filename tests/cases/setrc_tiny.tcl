# Made-up test input, not taken from any platform
set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance 2.0E-01
set_wire_rc -signal -resistance 3.0E-02 -capacitance 1.5E-01

set_layer_rc -via V1 -resistance 2.5E-02
