# CE fixed units

**Cause.** The plan put 84 fixed CE units under the trim so that CE is 100 units at mid code. The
Q correction on the project's own integrator equations asks for CE' = 7.52 pF, which is 105 units,
and with 84 fixed units code 16 gave Q 5.28 and fp -0.12 %.

**Fix.** The fixed part is 89 units, so code 16 sits on the corrected CE (105 units). The trim still
spans -15.2 % to +14.3 % of CE.
