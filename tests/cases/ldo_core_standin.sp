.subckt ldo_core VDD VSS VOUT VSENSE VREF CLK T0 T1 T2 T3 T4 CMP_EN CMP_STROBE CMP_OUT RAIL_OK VDD_OK POR_N
.param edge=20m

* LOADS ON THE ANALOG PORTS
Rout    VOUT   VSS 1meg
Rsense  VSENSE VSS 1meg
Rref    VREF   VSS 1meg
Cclk    CLK    VSS 10f
Cdecap  VDD    VSS 100p

* POWER-ON RESET AND RAIL DETECTOR
* POR_N follows VDD above 0.9 V, and RAIL_OK and VDD_OK above 0.1 V below the corner supply.
* RAIL_OK falls again at t_rail_drop, as it does when the clock stops.
Bpor  por_src  VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(VDD,VSS) - 0.9) / ({edge})))
Rpor  por_src  POR_N 1k
Brail rail_src VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(VDD,VSS) - ({vdd} - 0.1)) / ({edge})))
+                   * 0.5 * (1 - tanh((time - {t_rail_drop}) / 1n))
Rrail rail_src RAIL_OK 1k
Bvdd  vdd_src  VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(VDD,VSS) - ({vdd} - 0.1)) / ({edge})))
Rvdd  vdd_src  VDD_OK 1k

* CODE DECODE
Bcode code VSS V = 0.5 * (1 + tanh((V(T0,VSS) - ({vdd} / 2)) / ({edge})))
+              + 1 * (1 + tanh((V(T1,VSS) - ({vdd} / 2)) / ({edge})))
+              + 2 * (1 + tanh((V(T2,VSS) - ({vdd} / 2)) / ({edge})))
+              + 4 * (1 + tanh((V(T3,VSS) - ({vdd} / 2)) / ({edge})))
+              + 8 * (1 + tanh((V(T4,VSS) - ({vdd} / 2)) / ({edge})))

* LATCHED COMPARATOR
* An ideal comparator for an output that is on target at code target_code.
* The decision (code above target) is tracked only while CMP_EN and CMP_STROBE
* are both high, with a 1 ns time constant, and held on Chold between strobes.
Bgate gate VSS V = 0.25 * (1 + tanh((V(CMP_EN,VSS) - ({vdd} / 2)) / ({edge})))
+                       * (1 + tanh((V(CMP_STROBE,VSS) - ({vdd} / 2)) / ({edge})))
Bwant want VSS V = ({vdd}) * 0.5 * (1 + tanh((V(code,VSS) - ({target_code} + 0.5)) / 0.05))
Bhold VSS hold I = 1m * V(gate,VSS) * (V(want,VSS) - V(hold,VSS))
Chold hold VSS 1p
Rhold hold VSS 1g
Bcmp  cmp_src VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(hold,VSS) - ({vdd} / 2)) / ({edge})))
Rcmp  cmp_src CMP_OUT 1k

.ends
