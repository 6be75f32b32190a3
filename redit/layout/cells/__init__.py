"""Cell generators: each module draws one family on the template."""
