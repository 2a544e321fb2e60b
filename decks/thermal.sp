* Thermal deck: {{net}} on {{layer}}, rise above the layer below, {{corner}}
* Node voltage is the rise in K, current is heat in W, resistance is K/W.
* The shunts hold the insulator conductance less the temperature-dependent Joule term of Eq. 9.
.option reltol=1e-9 abstol=1e-21 vntol=1e-12

{{network}}

.control
op
print {{nodes}}
.endc
.end
