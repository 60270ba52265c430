# Cases of the model bench's code

Hand-written inputs of tests/model/test_model.py, with their answers. The
traces and tables have no comment lines, since the readers refuse any line
that is not a row of numbers.

| file | what it is | answer |
|---|---|---|
| dip_trace.txt | knots of a piecewise-linear VOUT: 0.900 V then 0.902 V over the microsecond before a 5 us edge, a dip to 0.750 V at 5.05 us, an overshoot to 0.960 V at 5.5 us | 151 mV (reference 0.901 V); with the edge at 5.2 us, 66.2 mV |
| overshoot_first_trace.txt | the same levels with the overshoot first (5.05 us) and the dip after (5.5 us) | 151 mV |
| early_dip_trace.txt | a 200 mV dip at 3.5 us, before the reference window, and 50 mV after the 5 us edge | 50 mV |
| garbled_trace.txt | a trace with a word where a number is | fails |
| short_trace.txt | a trace that ends at 20 us, before the 25 us window | fails |
| tran_source.log, tran_sink.log | the lines that benches/measure/loadstep.inc prints in an ngspice log, with the figures of a tt run | 159.2 and 152.5 mV |
| tran_no_dev.log | an ngspice log where the measure printed nothing | fails |
| ldo_top_small.spice | an ldo_top with every inner net | ports appended |
| ldo_top_trim_lines.spice | the same with two select lines on a continuation of its .subckt line | ports appended after SOV7, the continuation kept |
| ldo_top_no_bias_ok.spice | an ldo_top whose BIAS_OK net is missing | fails |
| loadstep_no_param.sp | benches/loadstep.sp with its .param line taken out | fails |
| op_missing_gp.txt | an operating point without gp0 | fails |
| pgramp_four_edges.txt | a power-good ramp (time, VOUT, time, PG) with its four edges | 0.835, 0.852, 0.963, 0.946 V |
| pgramp_three_edges.txt | the same ramp cut after the third edge | fails |
