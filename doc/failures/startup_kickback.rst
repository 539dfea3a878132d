==========================================
Start-up time read on comparator kickback
==========================================

The first start-up figure at tt was 29.99 ms, the length of the record,
although both outputs had stayed within 10 mV of VCMP from 1 ms on.

Cause
=====

The figure took the last instant at which either output was more than
20 mV from VCMP. The clocked comparators kick every output for about a
microsecond after each rising edge, so the last violation was always the
last clock edge.

Fix
===

The outputs are read 0.2 us before each rising clock edge, where the
comparators sample them, and the kickback that follows is left out. A test
of the measurement adds a 50 mV spike after every edge and checks that the
settling time does not move.
