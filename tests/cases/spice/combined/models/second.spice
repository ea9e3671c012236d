* second model file of the small combined library
