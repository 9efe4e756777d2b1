* Figures of the balance search

.control
echo "search_ok $&bisect_ok"
if bisect_ok > 0
  let im_0 = bisect_im[0]
  let im_31 = bisect_im[1]
  let amp_0 = bisect_amp[0]
  echo "search_im_0 $&im_0"
  echo "search_im_31 $&im_31"
  echo "search_amp_0 $&amp_0"
end
.endc
