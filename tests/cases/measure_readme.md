# Test README

## 1 Results

The figures of the last signoff run are listed below.

<!-- results:begin -->
stale table
<!-- results:end -->

## 2 Use

Text after the table stays as it is.
