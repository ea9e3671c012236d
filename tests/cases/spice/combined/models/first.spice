* first model file of the small combined library
