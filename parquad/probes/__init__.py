"""Short ngspice probes of the kits' device models."""
