* loop measure: the input's 1 pF loads a 100 kOhm output, moving the second
* pole from 1 MHz to 614 kHz; a voltage injection alone would read 51.9 deg
* expect pm_deg 42.44 0.5
* expect ugb_khz 673.7 10
Vinj inp fb  DC 0 AC 1
Iinj 0   fb  DC 0 AC 0
Cin  inp 0   1p
E1   n1  0   inp 0 -1000
R1   n1  n2  1k
C1   n2  0   159.155n
E2   n3  0   n2 0 1
R2   n3  fb  100k
C2   fb  0   1.59155p
.include benches/measure/loop.inc
.end
