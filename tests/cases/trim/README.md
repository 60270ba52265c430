# Cases of benches/trim/range.py

Hand-written run folders in the layout that `signoff sim ... --samples N` leaves
(one folder a sample, each with run.log), four samples each:

- inside: -2, 0, 2, 4 mV; mean 1, sigma 2.582, band -10.62 to 12.62 mV: holds.
- above_reach: 67 to 70 mV; the band's top, 74.31 mV, passes the reach of 73.47 mV.
- below_reach: -64 to -67 mV; the band's bottom, -71.31 mV, passes the reach of -71.17 mV.
- near_high_edge: 71.9 to 72.1 mV; its top, 72.37 mV, holds, and would not if the reach's
  sign were swapped (-71.17 mV turned to +71.17 mV).
- garbled: one sample's figure is not a number.
- missing_line: one sample's log has no figure.
