* SCRIB bench fixture, transistor sequencer
.include $ROOT/spice/scrib.spice
.include $ROOT/benches/fixture_sources.inc
