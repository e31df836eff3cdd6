"""RF measurements of the matchguard benches (numpy and scipy only)."""
