# Ring period model missed by 6 % with the band code

The first period model of the behavioural ring was 1/f = a(v) + b(v) x band, with a and b quadratic in vctrl. Fitted to the 139 points of the tt ring bench (commit a140647), it missed single points by up to 6.2 % and gave -2.15 GHz/V at 4.0 GHz in band 9 against the measured -1.84 GHz/V. A cubic did no better (6.1 %).

The bank is not binary. At 0.15 V the period grows by 8.7 ps from band 0 to 1 but by 15.2 ps from band 15 to 16, so no single slope in the band code fits all 32 bands. Fitting five bit weights in place of the code still left 4 %.

The model now replaces the band with a table of 32 effective codes, 1/f = a(v) + b(v) x code[band], with a and b cubic in vctrl - 0.3 V and code[0] = 0, code[31] = 31 (model/tuning.py). At tt the worst point is 1.1 % off, the slope at 4.0 GHz is -1.90 GHz/V (3.5 % from the measurement), and the simulated ring follows the model to 0.03 % at 100 steps a cycle.
