# bhips
