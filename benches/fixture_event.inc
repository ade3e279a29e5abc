* SCRIB bench fixture, sequencer as its event model (top level written by make netlists)
.include $ROOT/spice/scrib_seq_event.spice
.include $ROOT/build/scrib_event.spice
.include $ROOT/benches/fixture_sources.inc
