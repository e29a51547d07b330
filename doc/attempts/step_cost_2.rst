High-gain cost of the low-gain step, attempt 2
==============================================

Lb2 retuned from 15 pH to 6 pH as well, because Cc's drawn path around the
DC block puts 22 pH in its arm. This is the design. S21 from S-parameter
runs on the extracted netlists of ``signoff sim``, and both figures from
``signoff run signoff/elavo.toml`` with the first drivers and again with
the leaner ones (the second line of each figure).

===============================  =======  =====  =========  =====
figure                           typical  slow   slow_cold  fast
===============================  =======  =====  =========  =====
in-band S21 cost, sweep (dB)     0.86     1.01   0.85       0.78
in-band S21 cost, run (dB)       0.81     1.01   0.87       0.70
NF cost, first drivers (dB)      0.20     0.37   0.22       0.12
NF cost, leaner drivers (dB)     0.19     0.36   0.21       0.11
===============================  =======  =====  =========  =====
