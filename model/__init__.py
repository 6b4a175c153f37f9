"""Phase-domain model of managed-sampling-clock, one step a reference cycle."""
