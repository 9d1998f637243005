"""Parquad: sizing, netlists, layouts and benches for weak-inversion translinear blocks."""
