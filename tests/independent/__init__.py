"""An independent bench for the Liberty views: its own SPICE decks (one per point, PULSE input,
.measure in the netlist), its own output parsing and its own Liberty reader.  Nothing here
imports the characteriser, the view writer or the report code."""
