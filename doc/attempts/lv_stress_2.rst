Footer gate through 2 kOhm
==========================

Attempt 2 at the 1.8 V device stress rows (lv_stress, lv_stress_wake, lv_stress_read,
lv_stress_row). Its table entry in the design notes, under 1.8 V device stress at VDD 1.98 V, gives the reason
and the runs.

5680cd8: footer gate through 2 kOhm so that FB falls over 5 ns; read bench ff_cold VDD 1.98 V stayed at 2.037 V with the footer buffer's own output past VSS; taken out in fa32bd1.
