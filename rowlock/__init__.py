"""rowlock receiver slice: benches, measurements and link model."""
