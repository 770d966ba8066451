Slow adjust nodes lose pulses at 1 GHz
======================================

With the heads and feet copying their references 3.5 times, the open-loop vctl sweep at tt gave clean duty cycles at 0.5 GHz but lost whole pulses at 1 GHz for vctl below 1.0 V and above 1.2 V, and the duty cycle moved 36 % per 0.2 V in between.
The adjust nodes did not finish their swing within a 1 GHz half period, so each edge started from where the last one stopped and the stage amplified its own error.
The copy ratio is now 5 and a third starved stage was added, which keeps every node fast enough for 1 GHz and gives the range that 0.5 GHz needs.
The same sweep then gave 34 to 89 % at 1 GHz (vctl 0.9 to 1.3 V) and 4 to 66 % at 0.5 GHz.
