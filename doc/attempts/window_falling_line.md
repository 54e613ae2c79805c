# Window drift: a falling line started by c0

Row: window_drift (at most 10 % move of the DIS width or the DIS-to-DUMP delay against the same die at 27 C and 1.2 V).

A falling line was started by c0 itself through an NMOS-starved stage, so that the window always opens before it closes. DIS was 242 ps wide with 115 ps of overlap at tt, the tester figure fell from 206 to 158 mVpp at code 8, and the ss die was out of the trim range at the 0.235 V target of that time.

With the dump ended two gates after c0, so that it outlasts DIS at a 40 % duty cycle, the DIS-to-DUMP delay still moved 18 % at slow and 21 % at slow_hot (window bench, one corner each, outside CI). The line was not kept.
