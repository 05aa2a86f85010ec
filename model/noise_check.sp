* Kit resistor and closed hv switches against 4kTR

VMID mid 0 {vdd/2}
VGATE gate 0 {vdd}

* rppd with no current through it
IRES res 0 DC 0 AC 1
XRES res 0 0 rppd w=0.5u l=20u

* closed switch the size of S1, S1d, S2 and S2d
IWIDE wide 0 DC 0 AC 1
XWIDE mid gate wide 0 sg13_hv_nmos w=4u l=0.45u

* closed switch the size of S4
INARROW narrow 0 DC 0 AC 1
XNARROW mid gate narrow 0 sg13_hv_nmos w=2u l=0.45u

.options sparse
