Wide clears of sense and reference
==================================

Attempt 3 at the 1.8 V device stress rows (lv_stress, lv_stress_wake, lv_stress_read,
lv_stress_row). Its table entry in the design notes, under 1.8 V device stress at VDD 1.98 V, gives the reason
and the runs.

fa32bd1: sense and reference clears 8 um wide to hold them while FB falls; wake bench ff_hot from 2.380 V to 2.099 V.
