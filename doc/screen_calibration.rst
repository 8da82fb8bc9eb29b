.. Generated file, written by doc/screen_calibration.py from the runs of make screen-calibration.
   Edit the generator or the parts in tests/calibration, not this table.

Screen calibration
==================

Parts degraded on the chip, each a patch in tests/calibration, run on the schematic with ``signoff sim signoff/circulator.toml BENCH --corner CORNER --samples 0 --schematic``. The isolation is sparams_tx's, and the screen and the isolation that it implies are test_mode's.

Made by ``make screen-calibration`` on the tree of commit 314264e with uncommitted changes and of commit e8104f8 with uncommitted changes.

+-----------------------+-------------------------------+---------+----------------+--------+-----------------------+-----------------+
| Part                  | Mechanism                     | Corner  | Isolation (dB) | Screen | Screen isolation (dB) | Difference (dB) |
+=======================+===============================+=========+================+========+=======================+=================+
| capacitor_three_units | fewer MIM units in every path | typical | 30.80          | 0.1691 | 13.28                 | -17.52          |
+-----------------------+-------------------------------+---------+----------------+--------+-----------------------+-----------------+
| capacitor_two_units   | fewer MIM units in every path | typical | 32.83          | 0.4649 | 8.80                  | -24.03          |
+-----------------------+-------------------------------+---------+----------------+--------+-----------------------+-----------------+
| last_stage_1600ff     | output-set last stages loaded | typical | 22.90          | 0.0738 | 19.65                 | -3.25           |
+-----------------------+-------------------------------+---------+----------------+--------+-----------------------+-----------------+
| last_stage_2000ff     | output-set last stages loaded | typical | 23.23          | 0.1220 | 18.77                 | -4.45           |
+-----------------------+-------------------------------+---------+----------------+--------+-----------------------+-----------------+

Changes:

- capacitor_three_units: Every path keeps 3 of its 22 cap_cmim units, 4.1 pF a path.
- capacitor_two_units: Every path keeps 2 of its 22 cap_cmim units, 2.7 pF a path.
- last_stage_1600ff: Every output-set last stage drives 1.6 pF more, two cap_cmim of 23.1 x 23.1 um from swout k to vss.
- last_stage_2000ff: Every output-set last stage drives 2.0 pF more, two cap_cmim of 25.8 x 25.8 um from swout k to vss.

Notes on single runs:

- capacitor_three_units, test_mode at typical: signoff sim timed out at 30 minutes under load, so its deck (run.sp) was finished by ngspice -b alone and the post run by hand
- capacitor_two_units, test_mode at typical: signoff sim timed out at 30 minutes under load, so its deck (run.sp) was finished by ngspice -b alone and the post run by hand
- last_stage_1600ff, test_mode at typical: signoff sim timed out at 30 minutes under load, so its deck (run.sp) was finished by ngspice -b alone and the post run by hand
- last_stage_2000ff, test_mode at typical: signoff sim timed out at 30 minutes under load, so its deck (run.sp) was finished by ngspice -b alone and the post run by hand
