Design failures
===============

Failures met while building the circuit and its benches, each with its cause and the fix.

Co-simulated controller lost on reset
-------------------------------------

The first S-parameter bench ran the cosine drive, then ``alterparam`` and ``reset`` for
the sine drive. After the reset the d_cosim instance came back with no ports
("mismatched XSPICE/co-simulator input counts: 3/0"), so the controller stopped driving
the circuit. Icarus cannot be restarted inside one ngspice process. Both drives now run
in one transient: no drive, then a cosine drive, then a sine drive, each read after it
has settled.

XSPICE devices slow the whole circuit
-------------------------------------

Any XSPICE device makes ngspice lower its truncation-error tolerance (trtol) from 7 to 1
for the whole circuit, which gave about 50% more timepoints. Every bench with the
co-simulated controller sets ``xtrtol=7`` before the transient. The controller's state
start times moved by at most 3 ps.

Passive dwell two cycles long
-----------------------------

The dwell counter first ran while the reset synchroniser was still filling, so the
passive state lasted DWELL plus two cycles and the return to passive fell after the end
of the test_mode run. The counter now waits while the synchroniser fills. DWELL must be
larger than 2.

Tight tolerance made the assembly too slow
------------------------------------------

With reltol = 1e-4 the whole circulator ran at about 7.5 CPU-s per simulated ns, so one
S-parameter corner took 17 CPU-min. With the default reltol the port waves at typical
agreed with the tight run to within 0.1% (S21 0.848, S31 0.0187 in both), at about
5 CPU-s per ns. The benches use the default with gear integration.
