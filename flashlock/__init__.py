"""flashlock benches, measurements and model."""
