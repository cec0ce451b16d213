"""The benches that signoff and CI call: the wire bench, the scale bench, the random-tree study, the
step check, the mapping bench and the median gate. Each imports the stages that it runs, and no
module of the package imports a bench."""
