# readme

<!-- figures begin -->
old table
<!-- figures end -->

after
