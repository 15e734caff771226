"""colsar measurement code for the converter benches."""
