# Logic bench
