* SPAD bench model

* CONSTANTS
*   cj       0.2 pF    junction capacitance
*   vbr      20 V      breakdown voltage
*   rs       500 ohm   avalanche series resistance
*   ilatch   50 uA     latch current, the avalanche stops below it
*   width    5 mV      smoothing of the state switches
.subckt spad CATHODE ANODE TRIG cj=0.2p vbr=20 rs=500 ilatch=50u width=5m

cj CATHODE ANODE {cj}

* Avalanche state: 1 while the avalanche runs. A trigger sets it only above breakdown,
* and it clears once the current it would carry falls below the latch current.
* The reset waits for the trigger to go low, so one trigger fires at most once.
* The trigger's switch is 20 mV wide, so at TRIG = 0 its set term is below 1e-24 A and the idle
* state rests at zero; at 50 mV it gave 2 pA against the 1 pA of rstate, and the operating point
* then found the SPAD two thirds in avalanche.
bstate 0 state i = 1m * (
+   0.5*(1+tanh((v(TRIG)-0.5)/0.02)) * 0.5*(1+tanh((v(CATHODE,ANODE)-vbr-2*width)/width)) * (1-v(state))
+ - 0.5*(1-tanh((v(TRIG)-0.5)/0.02)) * 0.5*(1+tanh((ilatch*rs-(v(CATHODE,ANODE)-vbr))/width)) * v(state) )
cstate state 0 10f
rstate state 0 1e12

* Avalanche branch
baval CATHODE ANODE i = v(state) * max(v(CATHODE,ANODE)-vbr, 0) / rs

.ends spad
