# spilc phase-domain model

from model.estimate import band_gains_from_resonances, figures  # noqa: F401
