# Window drift: a rising line started after c0

Row: window_drift (at most 10 % move of the DIS width or the DIS-to-DUMP delay against the same die at 27 C and 1.2 V).

A rising line was started one gate after c0, read low by a skewed inverter for the end of DIS and high by a wider dump gate, with the dump ended two gates after c0. The window moved 21 % at slow, 16 % at slow_hot and 18 % at fast (window bench, one corner each, outside CI).

The ss die's tester figure was 140 mVpp at code 8. The later dump reached into the store's next precharge at 1 Gpps on the slow die, so each store started its precharge 4.4 to 4.6 mV below zero (pulse bench at slow and slow_hot), against the 1 mV of the start rows. With the dump ended at c0 instead, the firing store at a 40 % duty cycle on the slow die was never dumped. The line was not kept.
