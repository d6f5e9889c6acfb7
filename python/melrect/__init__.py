"""melrect's measurement and table code: raw reader, PCE and PG-state extractors, gm/ID tables."""
