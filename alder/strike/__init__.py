"""Single-event strike harness: Qcrit of every storage and clock net of a
flop (alder.strike.nodes: the nets; deck: the ngspice decks; run: running
and checking them; suite: a cell's suite beside the kit's; report: the
reports and the test charge file).  `make CELL=<flop> strike`."""
