# 2026-12-26 ctrl: the slow corner at 1.60 V is the cold one
Seen: the first routed block, timed with ss_100C_1v60 as the slow corner: setup slack 10.32 ns; the same layout with ss_n40C_1v60: 9.64 ns (the ready register from gain[0], 5 % derate).
Cause: at 1.60 V the cells' delay rises as the temperature falls (temperature inversion): the threshold's rise outweighs the mobility's.
Fix: SLOW_LIB_FILES is ss_n40C_1v60; the flow runs and repairs against it. Setup slack 9.94 ns at slow and 12.67 ns at fast after the change (run: make ctrl, python3 flow/ctrl_report.py).
