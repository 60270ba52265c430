# Cases of benches/trim/range.py

Hand-written run folders in the layout that `signoff sim ... --samples N` leaves
(one folder a sample, each with run.log), four samples each:

- inside: -2, 0, 2, 4 mV; mean 1, sigma 2.582, band -10.62 to 12.62 mV: holds.
- above_reach: 30 to 33 mV; the band's top, 37.31 mV, passes the reach of 36.73 mV.
- below_reach: -30 to -33 mV; the band's bottom, -37.31 mV, passes the reach of -34.44 mV.
- near_high_edge: 34.9 to 35.1 mV; holds, and would not if the reach's sign were swapped.
- garbled: one sample's figure is not a number.
- missing_line: one sample's log has no figure.
