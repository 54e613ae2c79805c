# Window drift: two starved lines with comparators

Row: window_drift (at most 10 % move of the DIS width or the DIS-to-DUMP delay against the same die at 27 C and 1.2 V).

A short and a long starved line were both started from ck_b, and each was read by the same two-inverter comparator. The short line opened DIS and the long one started DUMP, so that the window was the difference of two ramps of the same bias current, read by equal comparators.

The time between the two comparators still moved 20 % at slow (window bench, one corner each, outside CI). A dump gate that held DUMP until DIS had opened, added for the 40 % duty cycle, latched half-way at slow, where its output stayed at 0.3 V for 300 ps, and was dropped with the lines.

The lines were not kept.
