Pump charge near lock and the model's pump
==========================================

The model's pump carries the transistor pump's held up and down currents at the corner. Against the transistor probe at tt with the 3.7 uA pump unit, the model's fb - ref settled at -4 to -9 ps where the transistor loop settled at -15 to -22 ps, and the largest cycle difference was 20.3 % of the 100 ps step.

The fit now also takes the charge of one whole cycle into the transistor filter, after a first cycle that settles the detector, with fb 100 ps early, on time and 100 ps late at the code in use. The line's charge at zero phase error enters the model as a steady offset current, so the model settles at the transistor detector's and pump's static phase error. With the 1.85 uA unit at tt and code 15 the charges were -3.73, -0.03 and +5.24 fC, which is 1.61 times the held current a second of phase error, while the whole transistor loop's probe showed 1.28 times. Scaling the model's pump by 1.64 gave 49.3 % against that probe, scaling it by 1.28 gave 26.7 %, and the held currents with the offset gave 7.5 % (``build/model/cmp-tt``). The model therefore keeps the held currents, and the fit prints the charge ratio beside them.
