# Test datasheet

## Corners

@CORNERS@

## Table

@SPECIFICATION@

## Rows

@ROWS@

## Plots

@PLOTS@
