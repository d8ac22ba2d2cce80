# Sine code error and the sampling instant

The sine bench compares each code with an ideal quantizer evaluated at the instant where the gate of the stage-1 master switch falls through half the supply. At tt the largest error after the gain and offset fit was 3 LSB against the 2 LSB row. The errors follow the slope of the input (+3 LSB at falling zero crossings, -3 LSB at rising ones), which is the signature of a timing offset and not of a conversion error.

We shifted the evaluation instant of the same record in 0.25 ns steps. Between 0.5 and 1.25 ns before the measured instant, the error after the fit is 1 LSB. The converter therefore samples the input about 0.9 ns before the gate crosses half the supply.

Two causes were seen in the waveforms of a run that saved the stage-1 sampling nodes:
- The master switch gate is buffered by two inverters from p1e, so it fell at the same time as p1, when the set switches and the comparator switches of stage 1 also open. The master switch did not open first.
- The node after the master switch follows the input pin with a lag of about 0.4 ns (switch resistance into about 0.7 pF).

The early phases now lead by 0.60 ns instead of 0.38 ns at tt (four more delay stages in clockgen). The sine run of the full sign-off run that followed still gave 3 LSB at tt, so the lead alone does not move the instant enough. The master-switch gate buffer and the lag of the sampling network are the next places to look. The bench keeps measuring against the input pins, and the row stays pending until a run meets it.

Runs: `signoff sim signoff/foupipe.toml sine --corner tt` before the clockgen change (3 LSB, 24 min of CPU), and the same run with every stage-1 sampling node saved, read by a scratch script.
