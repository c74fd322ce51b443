# ==============================================================================
# __init__.py   bit-by-bit model of the aloft-trio lane
# ==============================================================================


class ModelError(Exception):
    """Parameters, responses or a request that the model can't work from."""
