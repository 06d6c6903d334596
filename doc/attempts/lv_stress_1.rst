Read latch edges and sizes
==========================

Attempt 1 at the 1.8 V device stress rows (lv_stress, lv_stress_wake, lv_stress_read,
lv_stress_row). Its table entry in the design notes, under 1.8 V device stress at VDD 1.98 V, gives the reason
and the runs.

5680cd8 to c025322: read latch tail and resets on slowed and ordered edges, larger resets, equalisers, loaded output latch; read bench ff_cold VDD 1.98 V from 2.529 V to 2.037 V.
