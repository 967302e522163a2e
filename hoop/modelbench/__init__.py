"""The model bench: block simulations at one corner, the model built from them, the chain beside it."""
