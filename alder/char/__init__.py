"""Liberty characterisation with plain ngspice, one small module per measured
quantity (the facade alder.liberty keeps the old names):

    libparse    Liberty reader (Group, parse, read, flatten)
    deck        corners, ngspice deck head, DUT lines, run_all (every deck on one pool)
    pool        where the decks run: local threads or a Dask cluster (ALDER_DASK_SCHEDULER)
    ngtask      the task that runs one deck (the same on both pools)
    kitref      the kit twin's grids and figures (kit Liberty)
    logic       a combinational cell's function and arcs (from its model)
    states      a flop's states (from alder.seq.Flop) and PWL waveforms
    delay       delay / transition / arc energy decks (combinational and flop)
    power       input-pin energy with the output still (combinational)
    pins        a flop's input pins: capacitance and energy in quiet states
    constraint  setup, hold, recovery, removal, min pulse width (bisection)
    bracket     the freshness gate's probes of committed constraints (f +- t), not a search
    leakage     leakage per state from a long transient read twice
    comb, flop  the jobs of one corner and the figures from their results
    core        characterise_many: every deck of every corner on one pool
    writer      Liberty text
    check       freshness, consistency, OpenSTA
"""
