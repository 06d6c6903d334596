Clears let go after rden
========================

Attempt 4 at the 1.8 V device stress rows (lv_stress, lv_stress_wake, lv_stress_read,
lv_stress_row). Its table entry in the design notes, under 1.8 V device stress at VDD 1.98 V, gives the reason
and the runs.

clears let go 5 ns after rden by a weak pull-down on their gate, which keeps the reference from being dragged below VSS; read bench ff_cold VDD 1.98 V 2.045 V, the worst moved to the latch nodes passing VDD by 65 mV as the resets take hold; crossing ff_rc_high from 2.277 V to 2.031 V.
