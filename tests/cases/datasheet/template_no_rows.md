# Test datasheet

## Corners

@CORNERS@

## Table

@SPECIFICATION@

## Rows


## Plots

@PLOTS@
