"""OVIS: branch-based standard cells for SKY130, drawn with gdstk."""
