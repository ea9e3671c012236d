* linear_cell uses no device model; the driver stage still asks its header for a model file
