"""The library's cells, one folder each: manifest.yaml (what the cell is, read by
ambiedgeio/manifest.py), the schematic <cell>.cdl (the LVS reference) and, from stage 'layout' on,
generator.py; the flow writes report.md and the pictures there.  Only the manifest's
Cell.generator imports from here: the flow, the benches, the sign-off and the views read a cell
through its manifest."""
