"""Post-processing of the conv and dc bench output, standard library only."""
