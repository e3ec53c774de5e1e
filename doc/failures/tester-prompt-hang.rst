Tester waiting at ngspice's prompt
==================================

A deck with an undefined parameter, met in a scratch timing run of the trim sequence, made ngspice ask "Run Spice anyway? y/n" before it read the circuit. The tester's first commands went to that question as answers, ngspice asked again after each of them, and the tester waited for the reply marker until the bench's minutes ran out.

The tester now reads the question as a failure. It declines it, ends ngspice, and raises an error with the messages that came before the question, so the run fails at once and its log names the deck's error. ``tests/ngspice_tester.test`` runs a deck with an undefined parameter through the tester in a child process with a 60 s limit. It passes in well under a second with the mend. Without it the case ran into the limit and failed.
