Aegna: cases of the second review of the plan
=============================================

Cases found by reading the plan and the specification. Each entry says what the
case claims, in this project's words, and what was run to test it.

Case 1: a full-scale tone pumps the OTA inputs up
--------------------------------------------------

A pseudo-resistor whose gates sit at a fixed bias conducts far more with its
output-side terminal high than low, so a sustained full-scale output swing charges
the input node upwards by about 0.18 V over tens of seconds, until the OTA's tail
loses its headroom. The plan's fixed vps had this fault. The first circuit drives
each pseudo-resistor's gates from its own middle node through a source follower
(level shifter) and measures the cycle-averaged shift of the input node with the
block bench pseudores (gshift_mv). The shift is 23 to 58 mV at the three corners,
against a 10 mV budget: the case held, the fix reduced it but does not meet the
budget, and the row stays on the pending list.

Case 2: reset mode lacks phase margin with a low-impedance electrode
---------------------------------------------------------------------

With the reset switch closed the OTA drives Cin directly; its second pole falls
below the crossover and the feedforward zero no longer cancels it. A 100 kOhm
bench source in series with Cin hides the fault. A scratch reset-mode loop at tt
with a 10 Ohm source gave 28 deg (the case held). The IP now carries a kit
resistor of 150 kOhm in series with each Cin, and the stab bench measures the
reset-mode loops with both the 100 kOhm bench electrode and a 100 Ohm one
(rst_dm_lo_pm_deg, rst_cm_lo_pm_deg); rst_pm_deg is the worst of the four.
