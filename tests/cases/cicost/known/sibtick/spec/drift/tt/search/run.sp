.include ../../../../../benches/trim_search.sp
