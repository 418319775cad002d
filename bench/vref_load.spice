* VREF's load range, the datasheet's: CMOS gates only at the light end, and at
* the heavy end the most capacitance the pin may carry with up to 100 pA of gate
* leakage (6 GOhm at 0.6 V). Each deck places its row's bad end on vref. The
* light end's 1 TOhm stands for no leakage.
.param rload_light=1e12 cload_light=50f
.param rload_heavy=6G cload_heavy=10p
