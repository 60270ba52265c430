* loop measure: A0 = 1000, poles at 1 kHz and 1 MHz, light loading
* expect pm_deg 51.90 0.5
* expect ugb_khz 786.2 10
* expect dc_gain_sign 1 0
Vinj inp fb  DC 0 AC 1
Iinj 0   fb  DC 0 AC 0
Cin  inp 0   10f
E1   n1  0   inp 0 -1000
R1   n1  n2  1k
C1   n2  0   159.155n
E2   n3  0   n2 0 1
R2   n3  fb  1k
C2   fb  0   159.155p
.include benches/measure/loop.inc
.end
