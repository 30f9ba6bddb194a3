# Cell generators
