Swap run time with the divider on transistors
=============================================

With the prescaler and counter on transistors (swap step 2), the closed-loop run reached only 0.43 us of its 2.5 us in 4.5 minutes of CPU, against 2.9 minutes per simulated microsecond with only the detector and pump on transistors. The time step is not the cause: step 1 took 176 257 points for 2.5 us and step 3 took 152 962 points for 1.7 us. Each point costs about five times more because the divider's 1 GHz nodes are solved at every point.

The step 2 run was stopped, and steps 2 and 3 were run as one (divider and receiver together) to 1.7 us, which took 29.5 minutes of CPU. The ring step was not run. At this rate the whole transistor loop of the loop bench (2.8 us, with ring, corrector and buffer as well) takes well over 50 minutes of CPU at tt, which is past the 30 minute limit for the settling run.

The whole transistor loop of the loop bench, with the ring, corrector and buffer as well, later took 26.1 minutes of CPU for 2.8 us at tt (about 10.7 ms a time point), so the estimate above was pessimistic. The note on the loop's run time records that measurement and the choice it led to.
