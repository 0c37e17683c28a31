"""Aalsig LNA post-processing."""
