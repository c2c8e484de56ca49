"""Parameter inference from monitor ring oscillators."""
