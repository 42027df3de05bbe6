* SUPPLY PATH, REFERENCE AND CLOCK
* The deck drives vsrc with its own supply ramp. The clock's driver sits on that supply, so
* its high level follows the ramp, as a VDD CMOS input's does.
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clock_unit VSS pulse(0 1 0 0.2n 0.2n 49.8n 100n)
Bclock clks VSS V = v(clock_unit) * v(vsrc)
Rclock clks CLK 50
Vground VSS 0 0

* DUT AND LOAD
* 475 ohm draws exactly 2 mA at 0.95 V; it stands for the VCO, so it is an ideal bench resistor
Xtop VDD VSS VOUT VOUT VREF CLK READY ldo_top
Rload VOUT VSS 475
XCload VOUT VSS cap_cmim w=365u l=365u
Cready READY VSS 20f

* More Newton iterations a step (itl4) and 1 Tohm from each node to ground (rshunt)
* make the timestep failures that ngspice lays on the pump's isolated-well junction
* rarer. Neither moved a figure by more than a few microvolts.
.options itl4=100 rshunt=1e12
