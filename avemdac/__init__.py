"""avemdac product code: trim procedure, supply-rejection measurement and helpers."""
