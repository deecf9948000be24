# Cell sizing
