# Measurement library of the benches, the model and the logic bench
