* SCRIB bench fixture, transistor sequencer
.include $ROOT/spice/scrib_core.spice
.include $ROOT/spice/scrib.spice
.include $ROOT/benches/fixture_sources.inc
