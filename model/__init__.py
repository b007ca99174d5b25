"""Blaquad loop model: sampled z-domain loop, noise and start-up."""
